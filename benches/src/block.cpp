// sealock-bench block DECK: one block deck with every cell and the given parameters
#include "commands.hpp"

#include <iostream>

namespace sealock {

// One block deck in a run folder of its own, with every cell and the given parameters
int run_block(const Setup& s, const std::string& deck, const std::vector<std::string>& params) {
  std::string name = deck, text;
  for (const auto& p : params) {
    auto eq = p.find('=');
    if (eq == std::string::npos) throw MeasureError("a parameter needs name=value: " + p);
    name += "_" + p.substr(0, eq) + p.substr(eq + 1);
    text += ".param " + p + "\n";
  }
  std::string folder = s.dir + "/" + name;
  prepare_folder(s, folder, cells_text(s), text);
  auto r = run_ngspice(folder, s.root + "/benches/" + deck + ".sp", false);
  for (const auto& [key, value] : r.figures) std::cout << key << " = " << value << "\n";
  return 0;
}

}  // namespace sealock
