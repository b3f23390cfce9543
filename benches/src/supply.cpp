// sealock-bench supply: S through bias, DACs and ring on a rippled supply at the 4 GHz code
#include "commands.hpp"
#include "part_chain.hpp"

#include <iostream>

namespace sealock {

int run_supply(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_bias", "sl_trimdac", "sl_fsdac", "sl_ring", "sl_inj", "sl_div", "sl_retain"});
  TunePoint code = chain_code(s, cells, kTarget);
  double s_vdd = supply_sensitivity(s, cells, code.band, code.trim);
  std::cout << "s_vdd = " << s_vdd << "\n";
  std::cout << "cpu_min = " << child_cpu_minutes() << "\n";
  return 0;
}

}  // namespace sealock
