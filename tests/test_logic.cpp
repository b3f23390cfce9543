// Logic bench tests
#include "logic.hpp"
#include "measure.hpp"
#include "spice.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

using namespace sealock;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& name) {
  std::cout << (ok ? "pass " : "FAIL ") << name << std::endl;
  (ok ? passed : failed)++;
}

bool throws(const std::function<void()>& f) {
  try {
    f();
  } catch (const MeasureError&) {
    return true;
  }
  return false;
}

// A run of cycles in tracking with injection on, RETAIN low and codes held
ModelRun tracking_run(int cycles, int band, int trim) {
  ModelRun run;
  for (int k = 0; k < cycles; ++k) {
    CycleRecord c;
    c.state = 7;
    c.inj_en = true;
    c.retain = false;
    c.locked = true;
    c.band = band;
    c.trim = trim;
    c.ring_edges = 16;
    c.phase_ps = (k % 2) ? 2.0 : -2.0;
    c.early = k % 2;
    run.cycles.push_back(c);
  }
  return run;
}

}  // namespace

int main() {
  // Case list
  std::cout << "--- case list" << std::endl;
  auto cases = parse_logic_cases("# comment\n\nfirst start_states n=16\nsecond edge n=10 band=3 side=low ctrl=0x51\n",
                                 "text");
  check(cases.size() == 2 && cases[0].name == "first" && cases[1].kind == "edge", "two cases, names and kinds");
  check(cases[1].number("n") == 10 && cases[1].number("ctrl") == 0x51 && cases[1].text("side", "") == "low",
        "decimal, hex and text values");
  check(cases[0].number("band", 7) == 7 && cases[1].number("band", 7) == 3, "a fallback only where the key is missing");
  check(cases[1].line == 4, "line numbers count comments and blanks");
  check(throws([] { parse_logic_cases("one start_states n=1x\n", "text")[0].number("n"); }), "a garbled number fails");
  check(throws([] { parse_logic_cases("one start_states\n", "text")[0].number("n"); }), "a missing key fails");
  check(throws([] { parse_logic_cases("one nokind n=16\n", "text"); }), "an unknown kind fails");
  check(throws([] { parse_logic_cases("lonely\n", "text"); }), "a line without a kind fails");
  check(throws([] { parse_logic_cases("one edge n16\n", "text"); }), "a value without = fails");
  check(throws([] { parse_logic_cases("one edge n=\n", "text"); }), "an empty value fails");
  check(throws([] { parse_logic_cases("one edge n=1 n=2\n", "text"); }), "a repeated key fails");
  check(throws([] { parse_logic_cases("one edge\none pause\n", "text"); }), "a repeated name fails");
  check(throws([] { parse_logic_cases("# nothing\n", "text"); }), "an empty list fails");
  check(throws([] { read_logic_cases("tests/cases/no_such_list.txt"); }), "a missing file fails");
  check(read_logic_cases("tests/cases/logic_cases.txt").size() > 20, "the committed list parses");
  {
    std::cout << "--- listed misses" << std::endl;
    auto misses = parse_logic_misses("# comment\nfirst   C9: not within 32 cycles\n\n", "text", cases);
    check(misses.size() == 1 && misses.at("first") == "C9: not within 32 cycles", "a listed miss and its reason");
    check(throws([&] { parse_logic_misses("first\n", "text", cases); }), "a listed miss without a reason fails");
    check(throws([&] { parse_logic_misses("third no such case\n", "text", cases); }), "a name that is not a case fails");
    check(throws([&] { parse_logic_misses("first a\nfirst b\n", "text", cases); }), "a repeated name fails");
    auto committed = read_logic_cases("tests/cases/logic_cases.txt");
    check(!parse_logic_misses(read_text("tests/cases/logic_misses.txt"), "logic_misses.txt", committed).empty(),
          "the committed list of misses parses against the committed cases");
  }
  {
    auto slips = parse_logic_cases("ahead div_slip n=16 side=ahead within=32\n", "text");
    check(slips.size() == 1 && slips[0].kind == "div_slip" && slips[0].text("side", "") == "ahead",
          "a divider slip case parses");
    int stops = 0, relock_clear = 0, slips_both = 0;
    for (const auto& c : read_logic_cases("tests/cases/logic_cases.txt")) {
      if (c.kind == "ref_stop" && c.text("states", "") == "all") {
        ++stops;
        if (c.number("ctrl", 0x51) == 0x11) ++relock_clear;
      }
      if (c.kind == "div_slip" && c.number("within") == 32) slips_both |= c.text("side", "") == "ahead" ? 1 : 2;
    }
    check(stops >= 2 && relock_clear >= 1 && stops > relock_clear,
          "the list stops REF from every divider start state with auto relock clear and set (C4)");
    check(slips_both == 3, "the list slips the divider both ways, each to be flagged within 32 cycles (C9)");
  }

  // Simulator logs
  std::cout << "--- simulator logs" << std::endl;
  check(log_count("reset test\nunknown_outputs = 3\nreset_test_done\n", "unknown_outputs", "reset_test_done") == 3,
        "the count a log prints");
  check(log_count("unknown_outputs = 0\nreset_test_done\n", "unknown_outputs", "reset_test_done") == 0, "a zero count");
  check(throws([] { log_count("unknown_outputs = 0\n", "unknown_outputs", "reset_test_done"); }),
        "a log without its done marker fails");
  check(throws([] { log_count("reset_test_done\n", "unknown_outputs", "reset_test_done"); }),
        "a log without the figure fails");
  check(throws([] { log_count("unknown_outputs = x\nreset_test_done\n", "unknown_outputs", "reset_test_done"); }),
        "a garbled figure fails");
  check(throws([] { log_count("unknown_outputs = -1\nreset_test_done\n", "unknown_outputs", "reset_test_done"); }),
        "a negative figure fails");
  check(throws([] {
          log_count("unknown_outputs = 0\nunknown_outputs = 0\nreset_test_done\n", "unknown_outputs", "reset_test_done");
        }),
        "a figure printed twice fails");

  // Sequence rules
  std::cout << "--- sequence rules" << std::endl;
  check(sequence_errors(tracking_run(40, 10, 51)).empty(), "a quiet tracking run holds every rule");
  {
    ModelRun run = tracking_run(40, 10, 51);
    for (int k = 20; k < 40; ++k) run.cycles[k].trim = 52;
    check(sequence_errors(run).empty(), "a one-LSB tracking step may leave RETAIN low");
    for (int k = 30; k < 40; ++k) run.cycles[k].trim = 54;
    check(!sequence_errors(run).empty(), "a three-LSB step with RETAIN low is caught");
  }
  {
    ModelRun run = tracking_run(40, 10, 51);
    for (int k = 20; k < 40; ++k) run.cycles[k].band = 11;
    check(!sequence_errors(run).empty(), "a band move with RETAIN low is caught");
    for (int k = 20; k < 40; ++k) run.cycles[k].retain = true;
    check(sequence_errors(run).empty(), "a band move under RETAIN passes");
  }
  {
    ModelRun run = tracking_run(40, 10, 51);
    run.cycles[5].state = 3;
    run.cycles[5].inj_en = false;
    for (int k = 5; k < 40; ++k) run.cycles[k].trim = 52;
    check(!sequence_errors(run).empty(), "a one-LSB move out of tracking with RETAIN low is caught");
  }
  {
    ModelRun run = tracking_run(40, 10, 51);
    run.cycles[12].state = 11;
    run.cycles[12].retain = true;
    check(!sequence_errors(run).empty(), "injection on during a search is caught");
  }
  {
    ModelRun run = tracking_run(40, 10, 51);
    for (int k = 30; k < 40; ++k) {
      run.cycles[k].state = 12;
      run.cycles[k].fail = true;
      run.cycles[k].inj_en = false;
      run.cycles[k].retain = true;
    }
    check(sequence_errors(run).empty(), "fail with injection off and RETAIN held passes");
    run.cycles[35].retain = false;
    check(!sequence_errors(run).empty(), "fail with RETAIN low is caught");
  }

  {
    // FILT: only while tracking in lock, and with it high a trim step at most once in 80 cycles
    ModelRun run = tracking_run(400, 10, 51);
    for (auto& c : run.cycles) c.filt = true;
    for (int k = 100; k < 400; ++k) run.cycles[k].trim = 52;
    for (int k = 180; k < 400; ++k) run.cycles[k].trim = 51;
    check(sequence_errors(run).empty(), "filter in: steps 80 cycles apart pass");
    for (int k = 179; k < 400; ++k) run.cycles[k].trim = 51;
    check(!sequence_errors(run).empty(), "filter in: steps 79 cycles apart are caught");
    run = tracking_run(40, 10, 51);
    for (auto& c : run.cycles) c.filt = true;
    run.cycles[10].locked = false;
    check(!sequence_errors(run).empty(), "FILT high out of lock is caught");
    run = tracking_run(40, 10, 51);
    run.cycles[10].filt = true;
    run.cycles[10].state = 11;
    run.cycles[10].inj_en = false;
    run.cycles[10].retain = true;
    check(!sequence_errors(run).empty(), "FILT high in a search is caught");
    run = tracking_run(40, 10, 51);
    for (int k = 10; k < 40; ++k) run.cycles[k].trim = 51 + (k % 2);
    check(sequence_errors(run).empty(), "with the filter out, steps every cycle pass");
  }

  // Lock at the end of a run
  std::cout << "--- lock at the end" << std::endl;
  check(lock_errors(tracking_run(40, 10, 51), 16).empty(), "a locked run passes");
  check(!lock_errors(tracking_run(40, 10, 51), 15).empty(), "the wrong N fails");
  {
    ModelRun run = tracking_run(40, 10, 51);
    run.cycles[30].phase_ps = 12;
    check(!lock_errors(run, 16).empty(), "a phase outside 10 ps in the last cycles fails");
    run = tracking_run(40, 10, 51);
    run.cycles[38].locked = false;
    check(!lock_errors(run, 16).empty(), "sl_ctrl's flag low at the end fails");
    run = tracking_run(40, 10, 51);
    run.cycles[39].ring_edges = 8;
    check(lock_errors(run, 16).empty(), "a last cycle cut short by the run's end is left out");
    run = tracking_run(40, 10, 51);
    for (auto& c : run.cycles) c.early = 0;
    check(!lock_errors(run, 16).empty(), "decisions one way only fail");
    for (auto& c : run.cycles) c.filt = true;
    check(lock_errors(run, 16).empty(), "decisions one way pass with the filter in throughout");
    run.cycles[35].filt = false;
    check(!lock_errors(run, 16).empty(), "but not when the filter was out in the last 16 cycles");
    check(!lock_errors(tracking_run(10, 10, 51), 16).empty(), "a run too short fails");
  }

  // Scaled fit
  std::cout << "--- scaled fit" << std::endl;
  CornerFit fit = read_fit("tests/cases/fit_tt.txt");
  CornerFit doubled = scaled_fit(fit, 2.0);
  check(std::fabs(fit_frequency(doubled, 10, 51) / fit_frequency(fit, 10, 51) - 2.0) < 1e-9, "a factor of 2 doubles f");
  check(std::fabs(fit_frequency(scaled_fit(fit, 0.5), 0, 0) * 2 - fit_frequency(fit, 0, 0)) < 1, "a factor of 0.5 halves f");
  check(doubled.beta == fit.beta && doubled.ptc_corr_ps == fit.ptc_corr_ps, "the injection is left alone");
  check(throws([&] { scaled_fit(fit, 0); }) && throws([&] { scaled_fit(fit, -1); }), "a factor not positive fails");

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
