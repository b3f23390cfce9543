// Shared parts of the bench driver: run folders, the cells under test, the corner
#pragma once

#include "measure.hpp"
#include "spice.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace sealock {

// The eight leaf cells, in the order of the library
extern const std::vector<std::string> kCells;
extern const char* kKitNetlist;

// Figures of a bench part by name; tables ride along under indexed names (f_ghz_b3_t255)
using Figures = std::map<std::string, double>;

constexpr double kRefPeriod = 4e-9;
constexpr int kNsel = 16;
constexpr double kTarget = 4.0e9;

struct Setup {
  std::string root, dir, corner, header, netlist, pdk_root;
  std::set<std::string> stand_ins;
};

void progress(const std::string& text);
// run_ngspice for a long run: while ngspice runs, relays each line of its log that begins with
// "sealock_progress:" (a deck echoes them between stages of its transient) through progress()
RunResult run_ngspice_relayed(const std::string& folder, const std::string& deck);
void make_dirs(const std::string& path);
// CPU minutes of every finished child process (ngspice runs) so far
double child_cpu_minutes();

// Cells under test: the sign-off netlist, or analog/ with stand-ins from benches/behavioural/
std::string cells_text(const Setup& s);
// Prints each cell's transistor count; throws when a cell of the list is missing or not transistors
void check_cells(const Setup& s, const std::string& text, const std::vector<std::string>& cells = kCells);
// Writes what every deck of a run folder includes: .spiceinit, corner.sp, kit.sp, cells.sp, params.sp
void prepare_folder(const Setup& s, const std::string& folder, const std::string& cells, const std::string& params);
double header_vdd(const std::string& header);

// Parses --corner, --stand-in, --dir and --param; writes the corner header when signoff gave none
Setup make_setup(int argc, char** argv, int first, std::vector<std::string>* params = nullptr);

}  // namespace sealock
