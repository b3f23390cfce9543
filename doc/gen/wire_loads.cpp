// wire_loads: the margin table of doc/wire_loads.md, every row at the normal and the doubled wire load.
//
//   wire_loads [--trial] [--corners tt,ss_cold] [--rows PROJECT.toml] [--no-value FILE] LIMITS "NORMAL_RUN" NORMAL.csv "WIRE_RUN" WIRE.csv
//
// --rows adds the [[spec]] rows of the project's own configuration to the limits file's; --no-value names the
// rows the doubled run did not measure (row,corner,reason), printed as "no value" there.
//
// NORMAL.csv is a whole sign-off's spec/values.csv; WIRE.csv holds every bench's values run with
// --at cwire=X (make wires joins them). Each RUN names its run: the command and the commit. The table and what
// fails are described in wire_loads.hpp; a failure prints every problem and exits 1.
#include "wire_loads.hpp"

#include <iostream>

int main(int argc, char** argv) {
  wire_loads::Options o;
  std::vector<std::string> args;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--trial") o.trial = true;
    else if (a == "--corners" && i + 1 < argc) {
      std::stringstream list(argv[++i]);
      std::string c;
      while (std::getline(list, c, ',')) o.corners.push_back(c);
    } else if (a == "--no-value" && i + 1 < argc) {
      o.no_value = argv[++i];
    } else if (a == "--rows" && i + 1 < argc) {
      o.rows_files.push_back(argv[++i]);
    } else args.push_back(a);
  }
  if (args.size() != 5) {
    std::cerr << "usage: wire_loads [--trial] [--corners LIST] [--rows FILE] [--no-value FILE] LIMITS NORMAL_RUN NORMAL.csv WIRE_RUN WIRE.csv\n";
    return 2;
  }
  o.limits = args[0];
  o.normal_run = args[1];
  o.normal_values = args[2];
  o.wire_run = args[3];
  o.wire_values = args[4];
  try {
    std::cout << wire_loads::table(o);
  } catch (const std::exception& e) {
    std::cerr << "wire_loads: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
