// sealock-bench div: the divider's part of the blocks bench on its own
#include "commands.hpp"
#include "part_div.hpp"

namespace sealock {

int run_div(const Setup& s, const std::vector<std::string>& params) {
  double f_lo = 1.4e9, f_hi = 8.5e9;
  for (const auto& p : params) {
    auto eq = p.find('=');
    std::string key = p.substr(0, eq);
    if (eq == std::string::npos || (key != "f_lo" && key != "f_hi")) throw MeasureError("div takes f_lo=HZ and f_hi=HZ");
    (key == "f_lo" ? f_lo : f_hi) = std::stod(p.substr(eq + 1));
  }
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_div"});
  div_blocks(s, cells, f_lo, f_hi);
  return 0;
}

}  // namespace sealock
