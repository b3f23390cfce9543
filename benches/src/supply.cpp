// sealock-bench supply: S through bias, DACs and ring with the starve-line filter in, at DC and on a rippled
// supply at the 4 GHz code, beta from the injector at the corner, then the model's ripple run (5 mV at 20 MHz)
// for the supply-induced jitter.
// The ripple run takes S and beta measured here; the tuning table, the edge delays and the shape of the
// transfer curve come from the recorded typical-corner fit (tests/cases/fit_tt.txt), its curve scaled to
// this corner's beta. The ripple's effect rests on S and beta; the rest only places the loop's codes.
#include "commands.hpp"
#include "fit.hpp"
#include "model.hpp"
#include "part_align.hpp"
#include "part_chain.hpp"

#include <cmath>
#include <iostream>

namespace sealock {

int run_supply(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_bias", "sl_trimdac", "sl_fsdac", "sl_ring", "sl_inj", "sl_div", "sl_sampler", "sl_retain"});
  TunePoint code = chain_code(s, cells, kTarget);
  SupplySensitivity sens = supply_sensitivity(s, cells, code.band, code.trim);
  double s_vdd = sens.at_ripple();
  std::cout << "s_vdd_dc = " << sens.dc << "\n"
            << "s_vdd_20mhz_in_phase = " << sens.in_phase << "\n"
            << "s_vdd_20mhz_quadrature = " << sens.quadrature << "\n"
            << "s_vdd_20mhz = " << s_vdd << "\n"
            << "filter_pole_mhz = " << sens.pole_hz * 1e-6 << "\n"
            << "s_vdd_1mhz = " << sens.at_1mhz << "\n"
            << "s_vdd_f_ghz = " << sens.f0 * 1e-9 << "\n";
  // The model's ripple run is at 20 MHz, so it takes S there
  std::cout << "s_vdd = " << s_vdd << "\n";
  double beta = corner_beta(s, cells);
  std::cout << "s_over_beta = " << std::fabs(s_vdd) / beta << "\n";

  CornerFit fit = read_fit(s.root + "/tests/cases/fit_tt.txt");
  double scale = beta / fit.beta;
  for (auto& c : fit.ptc_corr_ps) c *= scale;
  fit.beta = beta;
  fit.s_vdd = s_vdd;
  fit.vdd = header_vdd(read_text(s.header));
  std::cout << "figures below from the loop model: S and beta of this corner, the rest of the fit recorded at tt\n";
  model_sij_pp_ps(fit);

  // The hold range on each side is not taken here: the blocks bench prints it at N = 16 (hold_ps_early and
  // hold_ps_late, from the transfer curve it takes to +-105 ps for the model), and `make hold` at N = 10, 16 and
  // 18. Repeating that curve here would cost about 2 CPU minutes a corner, twice over with the supply fault's rerun.

  std::cout << "cpu_min = " << child_cpu_minutes() << "\n";
  return 0;
}

}  // namespace sealock
