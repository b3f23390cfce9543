// sealock-bench blocks: the short block benches the model needs at the corner, the fit, then the model.
// Parts: the oscillator chain (part_chain), the divider (part_div) counting at the chain's band edges, alignment
// (part_align); then the analog area from device sizes and the model's lock and relock from the fit. The model
// takes DIV's delay from the alignment part, where the divider runs in the ring deck; the divider part's own
// delay, from its CK pin, is reported beside it.
// Every part runs even when one before it failed; the bench then fails, naming each failed part.
#include "area.hpp"
#include "commands.hpp"
#include "fit.hpp"
#include "model.hpp"
#include "part_align.hpp"
#include "part_chain.hpp"
#include "part_div.hpp"
#include "part_step.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <sys/resource.h>

namespace sealock {

namespace {

// CPU minutes of this process and its children: ngspice runs as a child, the model in this process
double all_cpu_minutes() {
  rusage self{};
  getrusage(RUSAGE_SELF, &self);
  double s = self.ru_utime.tv_sec + self.ru_stime.tv_sec + 1e-6 * (self.ru_utime.tv_usec + self.ru_stime.tv_usec);
  return child_cpu_minutes() + s / 60.0;
}

double need(const Figures& f, const std::string& key, const std::string& part) {
  auto it = f.find(key);
  if (it == f.end()) throw MeasureError("the " + part + " part printed no " + key);
  return it->second;
}

std::string theta_key(double theta_ps) {
  std::ostringstream k;
  k << "ptc_corr_ps_" << (theta_ps < 0 ? "m" : "p") << std::fabs(theta_ps);
  return k.str();
}

}  // namespace

// The fit's figures from the parts. The model's transfer curve is the measured one taken about its own zero
// (theta less the curve's zero), so that it corrects toward the injection on both sides; the paths come from the
// alignment part's own runs (model_paths). These once set the injection instant at the injector replica's fall
// after REFB plus the curve's zero, DIV's delay from the divider's own bench (from its CK pin) and NINJ one ring
// stage after the reference edge: three frames that did not meet, so that the model locked with theta at -19 ps
// (tt) and -23 ps (ss_hot) where the circuit's own curve puts it at minus the curve's zero (-4.5 and -3.5 ps), and
// the trim sat 9 codes off to pay for the correction. S is left at 0 here: lock and relock run without ripple.
FitFigures blocks_fit_figures(double vdd, const Figures& chain, const Figures& align) {
  FitFigures f;
  f["vdd"] = vdd;
  for (const auto& [key, value] : chain)
    if (key.rfind("f_ghz_b", 0) == 0 || key.rfind("g_b", 0) == 0) f[key] = value;
  f["s_vdd"] = 0;
  double zero = need(align, "ptc_zero_ps", "align");
  for (const auto& [key, value] : align) {
    if (key.rfind("ptc_theta_ps_", 0) != 0) continue;
    std::string index = key.substr(std::string("ptc_theta_ps_").size());
    double theta = value - zero;
    f[theta_key(std::round(theta * 100) / 100)] = need(align, "ptc_corr_ps_" + index, "align");
  }
  f["beta"] = need(align, "beta", "align");
  ModelPaths paths = model_paths(align);
  f["ptc_zero_ps"] = paths.ptc_zero_ps;
  f["strobe_delay_ps"] = paths.strobe_delay_ps;
  f["div_delay_ps"] = paths.div_delay_ps;
  f["ckdiv_lead_ps"] = paths.ckdiv_lead_ps;
  f["sampler_balance_ps"] = need(align, "sampler_balance_ps", "align");
  // sl_ctrl is clocked at REF's pin, this insertion before REFB (the model's REF edge)
  f["ref_to_refb_ps"] = need(align, "ref_to_refb_ps", "align");
  f["trim_kick_ps"] = need(chain, "kick_ps", "chain");
  return f;
}

int run_blocks(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells);
  double cpu = child_cpu_minutes();
  double vdd = header_vdd(read_text(s.header));

  std::vector<std::string> failed;
  // Each part prints its CPU minutes, its ngspice children and its own time together, as blocks_cpu_min_PART
  auto part = [&](const std::string& name, const std::function<void()>& f) {
    progress("blocks: " + name);
    double start = all_cpu_minutes();
    try {
      f();
    } catch (const std::exception& e) {
      std::cout << "blocks part " << name << " failed: " << e.what() << "\n";
      failed.push_back(name);
    }
    std::cout << "blocks_cpu_min_" << name << " = " << all_cpu_minutes() - start << "\n";
  };

  Figures chain, div, align;
  part("chain", [&] { chain = chain_blocks(s, cells); });
  part("divider", [&] {
    double f_lo = need(chain, "fmin_ghz", "chain") * 1e9, f_hi = need(chain, "fmax_ghz", "chain") * 1e9;
    div = div_blocks(s, cells, f_lo, f_hi);
  });
  part("alignment", [&] { align = align_blocks(s, cells, chain); });
  std::cout << "cpu_min_circuits = " << child_cpu_minutes() - cpu << "\n";

  part("area", [&] {
    double total = 0;
    for (const auto& [cell, a] : estimate_area(cells)) {
      if (std::find(kCells.begin(), kCells.end(), cell) == kCells.end()) continue;
      std::cout << "area_um2_" << cell << " = " << a.total_um2() << "\n";
      total += a.total_um2();
    }
    std::cout << "analog_area_um2 = " << total << "\n";
  });

  part("model", [&] {
    CornerFit fit = fit_from_figures(s.corner, blocks_fit_figures(vdd, chain, align));
    write_fit(s.dir + "/fit.txt", fit);
    std::cout << "figures below from the loop model on the fit " << s.dir << "/fit.txt\n";
    model_lock_us(fit);
    model_relock_cycles(fit);
    // The settled loop with noise, and the nominal DJ beside the plan's 4.5 ps
    model_long_run(fit);
    std::cout << "model_dj_plan_ps = 4.5\n";
    // The tracking filter's pull-in from 8 and 16 codes off, on this corner's fit
    for (int offset : {-16, -8, 8, 16}) model_offset_run(fit, offset);
    // The chain's response to a 20 mV supply step at this fit's code, then the model's +-20 mV steps (C9)
    supply_step_blocks(s, cells, fit);
  });

  std::cout << "cpu_min = " << child_cpu_minutes() - cpu << "\n";
  std::cout << "blocks_cpu_min_total = " << all_cpu_minutes() << "\n";
  if (!failed.empty()) {
    std::string list;
    for (const auto& f : failed) list += " " + f;
    throw MeasureError("blocks parts failed:" + list);
  }
  return 0;
}

}  // namespace sealock
