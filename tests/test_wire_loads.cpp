// Tests of the wire-load margin table (doc/gen/wire_loads.hpp): a known pair of value files gives the known
// table, and a row or corner missing from one file, or a garbled file, fails; the project's own rows (--rows)
// join the limits file's.
//
// tests/cases/wire_loads/expected.md was written by doc/gen/wire_loads.cpp from normal.csv and wire.csv, and its
// margins were checked by hand: hi_max (max 10) 5 -> 50%, 8 -> 20%, 9 -> 10%, 11 -> -10%; lo_min (min 4) 5 ->
// 25%, 3 -> -25%, 4.5 -> 12.5%; window (40 to 60, half window 10) 50 -> 100%, 45 -> 50%, 58 -> 20%, 61 -> -10%;
// zero_max (max 0) in counts; seeds (45 to 55) the worst seed: 52 -> 60%, 54 -> 20%, 49 -> 80%, 44 -> -20%.
#include "check.hpp"

#include "../doc/gen/wire_loads.hpp"

#include <fstream>
#include <sstream>
#include <vector>

using sealock_test::check;

namespace {

const std::string cases = "tests/cases/wire_loads/";

wire_loads::Options options(const std::string& normal, const std::string& wire) {
  wire_loads::Options o;
  o.limits = cases + "limits.toml";
  o.normal_run = "normal run (test case)";
  o.normal_values = cases + normal;
  o.wire_run = "doubled run (test case)";
  o.wire_values = cases + wire;
  return o;
}

// The message of the failure, or "" when the table was made
std::string failure(const wire_loads::Options& o) {
  try {
    wire_loads::table(o);
  } catch (const std::runtime_error& e) {
    return e.what();
  }
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

int main() {
  std::ifstream in(cases + "expected.md");
  std::stringstream expected;
  expected << in.rdbuf();
  check(in && !expected.str().empty(), "the expected table is there");
  std::string made;
  try {
    made = wire_loads::table(options("normal.csv", "wire.csv"));
  } catch (const std::exception& e) {
    std::cout << e.what() << "\n";
  }
  check(made == expected.str(), "the known pair of files gives the known table");
  check(has(made, "- hi_max at ss: 8 at 0.15 fF, 11 miss at 0.30 fF"), "a row that fails only at 0.30 fF is listed");
  check(has(made, "- unrun (c.failures)"), "a row in neither file is listed as not measured");
  check(!has(made, "| tt_only | ss |"), "a row is printed only at the corners it is held at");

  // Each pair of files that must fail, and a part of the message that names the fault
  struct Fails {
    std::string normal, wire, part, name;
  };
  const std::vector<Fails> fails = {
      {"normal.csv", "wire_missing_row.csv", "row hi_max is in", "a row missing from the doubled file fails"},
      {"wire_missing_row.csv", "wire.csv", "carries --at settings", "a doubled run given as the normal one fails"},
      {"normal.csv", "wire_missing_corner.csv", "row hi_max has no value at ss", "a corner missing from one file fails"},
      {"normal.csv", "wire_short_line.csv", "unparsed line", "a line without its five columns fails"},
      {"normal.csv", "wire_not_a_number.csv", "not a number", "a value that is not a number fails"},
      {"normal.csv", "wire_no_setting.csv", "--at cwire", "a doubled file whose runs name no cwire fails"},
      {"normal_unknown_row.csv", "wire.csv", "arae is not in the limits file", "a row the limits file does not hold fails"},
  };
  std::string e;
  for (const Fails& f : fails) {
    e = failure(options(f.normal, f.wire));
    check(has(e, f.part), f.name + ": " + e);
  }
  e = failure(options("normal.csv", "no_such_file.csv"));
  check(has(e, "cannot read"), "a missing file fails: " + e);
  wire_loads::Options other = options("normal.csv", "wire.csv");
  other.corners = {"nocorner"};
  e = failure(other);
  check(has(e, "corner nocorner is not in"), "a corner the limits file does not name fails: " + e);

  // The project's own [[spec]] rows (--rows) sit beside the limits file's; a row named in both fails
  wire_loads::Options own = options("normal_own.csv", "wire_own.csv");
  own.rows_files = {cases + "project.toml"};
  std::string with_own;
  try {
    with_own = wire_loads::table(own);
  } catch (const std::exception& ex) {
    std::cout << ex.what() << "\n";
  }
  check(has(with_own, "| own_skew | tt |") && has(with_own, "| own_skew | ss |"), "a project row is in the table");
  check(has(with_own, "- own_skew at ss: -0.2 at 0.15 fF, -1.2 miss at 0.30 fF"),
        "a project row that fails only at 0.30 fF is listed");
  e = failure(options("normal_own.csv", "wire_own.csv"));
  check(has(e, "own_skew is not in the limits file"), "without its rows file a project row fails: " + e);
  wire_loads::Options twice = options("normal.csv", "wire.csv");
  twice.rows_files = {cases + "project_duplicate.toml"};
  e = failure(twice);
  check(has(e, "row hi_max is in"), "a row named in the rows file and the limits file fails: " + e);

  // Rows the doubled run did not measure (--no-value) print as "no value" there and are listed as such
  wire_loads::Options lost = options("normal.csv", "wire_missing_corner.csv");
  lost.no_value = cases + "no_value.csv";
  std::string with_lost;
  try {
    with_lost = wire_loads::table(lost);
  } catch (const std::exception& ex) {
    std::cout << ex.what() << "\n";
  }
  check(has(with_lost, "| hi_max | ss | at most 10 | ps | 8 | 20% | no value | - |"), "a row with no value prints so");
  check(has(with_lost, "- hi_max at ss: 8 at 0.15 fF, no value at 0.30 fF: the command of bench a exited with 1"),
        "a row with no value is listed with its reason");
  lost.no_value = cases + "no_value_has_value.csv";
  e = failure(lost);
  check(has(e, "has a value in"), "a row listed as not measured where it has a value fails: " + e);
  lost.no_value = cases + "no_value_garbled.csv";
  e = failure(lost);
  check(has(e, "unparsed line"), "a garbled list of rows with no value fails: " + e);

  std::cout << sealock_test::passed << " passed, " << sealock_test::failed << " failed\n";
  return sealock_test::failed ? 1 : 0;
}
