// sealock-bench hold: the injector's hold range on each side at N = 10, 16 and 18, the transfer curve to
// +-100 ps about its zero at each (a longer sweep than CI carries; `make hold` runs it at every corner)
#include "commands.hpp"
#include "part_align.hpp"

#include <iostream>
#include <string>
#include <vector>

namespace sealock {

int run_hold(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_fsdac", "sl_ring", "sl_inj", "sl_div", "sl_sampler"});
  // SEALOCK_HOLD_N runs one N alone, for a trial of the injector
  std::vector<int> ns = {10, 16, 18};
  std::string only = env_or("SEALOCK_HOLD_N", "");
  if (!only.empty()) ns = {std::stoi(only)};
  for (int nsel : ns) {
    double cpu = child_cpu_minutes();
    std::string n = "n" + std::to_string(nsel) + "_";
    hold_range_at(s, cells, nsel, n);
    std::cout << n << "cpu_min = " << child_cpu_minutes() - cpu << "\n";
  }
  std::cout << "cpu_min = " << child_cpu_minutes() << "\n";
  return 0;
}

}  // namespace sealock
