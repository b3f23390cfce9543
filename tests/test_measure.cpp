// Measurement tests
#include "check.hpp"
#include "measure.hpp"
#include "spice.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>

using namespace sealock;
using namespace sealock_test;

namespace {


// A clock of the given period and duty with linear 10 ps edges, sampled every 1 ps
void clock(double period, double duty, double delay, int cycles, std::vector<double>& t, std::vector<double>& v) {
  const double step = 1e-12, edge = 10e-12;
  for (double time = 0; time < cycles * period; time += step) {
    double phase = std::fmod(time - delay + 10 * period, period);
    double value;
    if (phase < edge) value = phase / edge;
    else if (phase < duty * period) value = 1;
    else if (phase < duty * period + edge) value = 1 - (phase - duty * period) / edge;
    else value = 0;
    t.push_back(time);
    v.push_back(value);
  }
}

}  // namespace

int main() {
  // Crossings of a known clock, both edges
  {
    std::vector<double> t, v;
    clock(250e-12, 0.3, 20e-12, 8, t, v);
    auto rise = crossings(t, v, 0.5, Edge::rising);
    auto fall = crossings(t, v, 0.5, Edge::falling);
    check(rise.size() == 8 && near(rise[0], 25e-12, 0.01e-12), "rising crossing at 25 ps");
    check(fall.size() == 8 && near(fall[0], 20e-12 + 75e-12 + 5e-12, 0.01e-12), "falling crossing at 100 ps");
    check(near(duty_percent(rise, fall, 0, 2e-9), 30.0, 0.01), "duty of a 30% clock");
    check(near(duty_percent(fall, rise, 0, 2e-9), 70.0, 0.01), "duty with edges swapped is 70%");
    check(near(sample(t, v, 24.5e-12), 0.45, 1e-9), "sample between points");
    check(throws([&] { sample(t, v, -1e-12); }), "sample before the run fails");
  }

  // Jitter: one window with +3 and -2 ps, another with 1 ps, in both orders
  {
    const double p = 250e-12;
    std::vector<double> first = {0, p + 3e-12, 2 * p - 2e-12, 3 * p, 4 * p, 5 * p + 1e-12, 6 * p, 7 * p};
    std::vector<double> second = {0, p, 2 * p + 1e-12, 3 * p, 4 * p, 5 * p + 3e-12, 6 * p - 2e-12, 7 * p};
    std::vector<double> windows = {-10e-12, 4 * p - 10e-12, 8 * p - 10e-12};
    check(near(deterministic_jitter(first, windows, p), 5e-12, 0.01e-12), "jitter 5 ps, worst window first");
    check(near(deterministic_jitter(second, windows, p), 5e-12, 0.01e-12), "jitter 5 ps, worst window last");
    std::vector<double> clean = {0, p, 2 * p, 3 * p, 4 * p, 5 * p, 6 * p, 7 * p};
    check(near(deterministic_jitter(clean, windows, p), 0, 1e-18), "no jitter on a clean grid");
    check(throws([&] { deterministic_jitter(clean, {0}, p); }), "jitter without windows fails");
    check(throws([&] { deterministic_jitter(clean, windows, 0); }), "jitter with no period fails");
  }

  // Phase error: sign, mean and worst; lock criterion
  {
    std::vector<double> a = {1e-9, 5e-9, 9e-9, 13e-9};
    std::vector<double> b = {1e-9 + 4e-12, 5e-9 - 2e-12, 9e-9 + 12e-12, 13e-9 + 2e-12};
    std::vector<double> windows = {0, 4e-9, 8e-9, 12e-9, 16e-9};
    PhaseStats s = phase_error(a, b, windows);
    check(s.count == 4 && near(s.mean, 4e-12, 1e-15), "phase error mean 4 ps, b after a is positive");
    check(near(s.max_abs, 12e-12, 1e-15), "phase error worst 12 ps");
    PhaseStats r = phase_error(b, a, windows);
    check(near(r.mean, -4e-12, 1e-15), "phase error changes sign with the order");
    check(!locked(s, {1, 0, 1, 0}, 10e-12, 4), "not locked with a 12 ps error");
    check(locked(s, {1, 0, 1, 0}, 15e-12, 4), "locked within 15 ps, decisions both ways");
    check(!locked(s, {1, 1, 1, 1}, 15e-12, 4), "not locked with one-sided decisions");
    check(!locked(s, {1, 0}, 15e-12, 4), "not locked with too few decisions");
    check(throws([&] { locked(s, {1, 2, 0, 1}, 15e-12, 4); }), "a garbled decision fails");
    check(throws([&] { phase_error(a, {}, windows); }), "a window without an edge fails");
  }

  // Waveform files: good, missing and garbled
  {
    const char* good = "build/tests/good.txt";
    const char* bad = "build/tests/bad.txt";
    const char* short_line = "build/tests/short.txt";
    std::ofstream(good) << "0 0.0 0 1.0\n1e-12 0.5 1e-12 0.9\n2e-12 0.7 2e-12 0.8\n";
    std::ofstream(bad) << "0 0.0 0 1.0\n1e-12 0.5 1e-12 nan\n";
    std::ofstream(short_line) << "0 0.0 0 1.0\n1e-12 0.5\n";
    Waveforms w = read_wrdata(good, {"a", "b"});
    check(w.time.size() == 3 && near(w.at("b")[2], 0.8, 1e-12), "wrdata columns read");
    check(throws([&] { w.at("c"); }), "unknown waveform fails");
    check(throws([&] { read_wrdata("build/tests/none.txt", {"a"}); }), "missing waveform file fails");
    check(throws([&] { read_wrdata(bad, {"a", "b"}); }), "garbled value fails");
    check(throws([&] { read_wrdata(short_line, {"a", "b"}); }), "short line fails");
  }

  // Corners of the limits file, and the netlist scan that keeps behavioural elements out of the loop
  {
    auto corners = read_corners("signoff/sealock.limits.toml");
    check(corners.size() == 5 && corners[0].name == "tt" && near(corners[0].vdd, 0.7, 1e-12) &&
              near(corners[1].cscale, 1.15, 1e-12) && near(corners[3].temp, -40, 1e-12),
          "five corners read from the limits file");
    std::ofstream("build/tests/garbled.toml") << "[[corner]]\nname = \"tt\"\nvdd = 0.7\nnokit = 3\n";
    check(throws([&] { read_corners("build/tests/garbled.toml"); }), "an unknown corner key fails");
    check(throws([&] { read_corners("build/tests/none.toml"); }), "a missing limits file fails");
    auto cells = scan_cells(".subckt a VDD VSS X\nN1 X VDD VSS VSS nmos_lvt nfin=2\nC1 X VSS 1f\n.ends\n"
                            ".subckt b VDD VSS X\nB1 X VSS V=1\nN2 X X VSS VSS nmos_lvt nfin=1\n.ends\n");
    check(cells["a"].transistors == 1 && cells["a"].foreign.empty(), "a transistor cell scans clean");
    check(cells["b"].transistors == 1 && cells["b"].foreign.size() == 1, "a B-source is found in a cell");
  }

  // ngspice's own messages void a run; a deck's figure does not, whatever its name
  {
    const std::string folder = "build/tests/deck";
    std::system(("mkdir -p " + folder).c_str());
    std::ofstream(folder + "/figures.sp") << "figures\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                                             "echo \"check_failed = 0\"\necho \"width_ps = 12.5\"\n"
                                             "echo sealock_deck_done\n.endc\n.end\n";
    std::ofstream(folder + "/broken.sp") << "broken\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                                            "echo \"Error: no such vector\"\necho \"width_ps = 12.5\"\n"
                                            "echo sealock_deck_done\n.endc\n.end\n";
    auto r = run_ngspice(folder, "figures.sp");
    check(r.figures.count("check_failed") && r.figures["check_failed"] == 0 && near(r.figures["width_ps"], 12.5, 1e-12),
          "a figure named failed is read as a figure");
    check(throws([&] { run_ngspice(folder, "broken.sp"); }), "an error line voids the run");
    check(throws([&] { run_ngspice(folder, "none.sp"); }), "a missing deck fails");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
