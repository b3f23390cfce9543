// sealock-bench align: the alignment figures of the blocks bench, alone
#include "commands.hpp"
#include "part_align.hpp"

#include <iostream>

namespace sealock {

int run_align(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_fsdac", "sl_ring", "sl_inj", "sl_div", "sl_sampler"});
  align_blocks(s, cells);
  std::cout << "cpu_min = " << child_cpu_minutes() << "\n";
  return 0;
}

}  // namespace sealock
