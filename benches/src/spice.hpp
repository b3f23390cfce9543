// ngspice runs and netlists
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sealock {

struct Corner {
  std::string name, process;
  double vdd = 0, temp = 0, rscale = 1, cscale = 1, cwire = 0;
};

// Corners of the specification's limits file
std::vector<Corner> read_corners(const std::string& limits_path);
std::string corner_header(const Corner& corner, const std::string& pdk_root);

// One leaf cell of a netlist: its device count and any element that is not a transistor, R or C
struct CellInfo {
  int transistors = 0;
  std::vector<std::string> foreign;
};
std::map<std::string, CellInfo> scan_cells(const std::string& netlist_text);

// A kit cell copied for ngspice, with its transistors renamed to the OSDI model's N prefix
std::string kit_cell(const std::string& kit_netlist, const std::string& cell);

struct RunResult {
  std::map<std::string, double> figures;
  std::string log;
};

// Runs ngspice on deck inside folder; throws on an error, a failed measure or a missing end marker
RunResult run_ngspice(const std::string& folder, const std::string& deck, bool require_marker = true);

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);
std::string env_or(const char* name, const std::string& fallback);

}  // namespace sealock
