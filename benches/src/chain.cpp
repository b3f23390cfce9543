// sealock-bench chain: the oscillator chain's figures alone, as the blocks bench takes them
#include "commands.hpp"
#include "part_chain.hpp"

#include <iostream>

namespace sealock {

int run_chain_blocks(const Setup& s) {
  std::string cells = cells_text(s);
  chain_blocks(s, cells);
  std::cout << "cpu_min = " << child_cpu_minutes() << "\n";
  return 0;
}

}  // namespace sealock
