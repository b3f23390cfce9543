// Runt counting tests
#include "glitch.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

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

constexpr double kVdd = 0.7, kPeriod = 250e-12, kStep = 1e-12, kEdge = 10e-12;

// A waveform built from level changes: each entry is a time and the level reached by a linear 10 ps edge
struct Wave {
  std::vector<double> t, v;
};

Wave build(const std::vector<std::pair<double, double>>& moves, double start, double stop) {
  Wave w;
  for (double time = 0; time <= stop + kStep / 2; time += kStep) {
    double level = start;
    for (const auto& [at, to] : moves) {
      if (time <= at) break;
      double from = level;
      level = time >= at + kEdge ? to : from + (to - from) * (time - at) / kEdge;
    }
    w.t.push_back(time);
    w.v.push_back(level);
  }
  return w;
}

// A 50% clock of 250 ps for the given cycles, first rise at 100 ps
std::vector<std::pair<double, double>> clock_moves(int cycles) {
  std::vector<std::pair<double, double>> m;
  for (int k = 0; k < cycles; ++k) {
    m.push_back({100e-12 + k * kPeriod, kVdd});
    m.push_back({100e-12 + k * kPeriod + kPeriod / 2, 0});
  }
  return m;
}

int runts(const std::vector<std::pair<double, double>>& moves, double stop, double fraction = 0.4) {
  Wave w = build(moves, 0, stop);
  return static_cast<int>(find_runts(w.t, w.v, kVdd, kPeriod, fraction, 0, stop).runts.size());
}

}  // namespace

int main() {
  std::cout << "test_glitch: runt counting" << std::endl;
  const double stop = 100e-12 + 20 * kPeriod;

  // Clean clock: 39 whole pulses between 40 crossings, none short
  {
    Wave w = build(clock_moves(20), 0, stop);
    auto r = find_runts(w.t, w.v, kVdd, kPeriod, 0.4, 0, stop);
    check(r.runts.empty(), "a clean clock has no runt");
    check(r.pulses == 39, "a clean clock of 20 cycles has 39 whole pulses (got " + std::to_string(r.pulses) + ")");
    check(std::fabs(r.shortest - kPeriod / 2) < 0.5e-12, "the shortest pulse of a clean clock is half a period");
  }

  // Known count: three runts of different kinds in one clock
  {
    auto m = clock_moves(20);
    m[5].first += 80e-12;   // third fall 80 ps late: the low after it is 45 ps
    m[21].first -= 90e-12;  // eleventh fall 90 ps early: a 35 ps high pulse
    m.push_back({100e-12 + 15 * kPeriod + 20e-12, 0.4});  // a dip inside a high phase that turns back
    m.push_back({100e-12 + 15 * kPeriod + 50e-12, kVdd});
    std::sort(m.begin(), m.end());
    int n = runts(m, stop);
    check(n == 3, "three runts in a clock are counted as 3 (got " + std::to_string(n) + ")");
  }

  // A runt at each edge kind
  {
    auto late_rise = clock_moves(20);
    late_rise[6].first += 100e-12;  // rise 100 ps late: 25 ps high, and the low before it 225 ps
    check(runts(late_rise, stop) == 1, "a late rising edge cuts one high pulse");

    auto early_fall = clock_moves(20);
    early_fall[7].first -= 100e-12;  // fall 100 ps early: 25 ps high
    check(runts(early_fall, stop) == 1, "an early falling edge cuts one high pulse");

    auto late_fall = clock_moves(20);
    late_fall[7].first += 100e-12;  // fall 100 ps late: 225 ps high, then a 25 ps low pulse
    check(runts(late_fall, stop) == 1, "a late falling edge cuts one low pulse");

    auto early_rise = clock_moves(20);
    early_rise[8].first -= 100e-12;  // rise 100 ps early: a 25 ps low pulse
    check(runts(early_rise, stop) == 1, "an early rising edge cuts one low pulse");

    // Excursions that turn back before mid-supply: up from low, down from high
    auto up = clock_moves(20);
    up.push_back({100e-12 + 4 * kPeriod + 150e-12, 0.3});
    up.push_back({100e-12 + 4 * kPeriod + 170e-12, 0});
    std::sort(up.begin(), up.end());
    check(runts(up, stop) == 1, "a partial pulse up from low is a runt");
    auto down = clock_moves(20);
    down.push_back({100e-12 + 4 * kPeriod + 30e-12, 0.4});
    down.push_back({100e-12 + 4 * kPeriod + 50e-12, kVdd});
    std::sort(down.begin(), down.end());
    check(runts(down, stop) == 1, "a partial pulse down from high is a runt");
    auto small = clock_moves(20);
    small.push_back({100e-12 + 4 * kPeriod + 150e-12, 0.1});
    small.push_back({100e-12 + 4 * kPeriod + 170e-12, 0});
    std::sort(small.begin(), small.end());
    check(runts(small, stop) == 0, "a bump below a quarter of the supply is not a runt");
  }

  // Threshold: 45% of a period passes, 35% is a runt; a factor of 2 in the period moves the answer
  {
    auto m45 = clock_moves(20);
    m45[7].first -= 0.05 * kPeriod;
    check(runts(m45, stop) == 0, "a pulse of 45% of a period is not a runt");
    auto m35 = clock_moves(20);
    m35[7].first -= 0.15 * kPeriod;
    check(runts(m35, stop) == 1, "a pulse of 35% of a period is a runt");
    Wave w = build(m35, 0, stop);
    check(find_runts(w.t, w.v, kVdd, kPeriod / 2, 0.4, 0, stop).runts.empty(),
          "judged against half the period, a 35% pulse passes");
    Wave clean = build(clock_moves(20), 0, stop);
    check(find_runts(clean.t, clean.v, kVdd, 2 * kPeriod, 0.4, 0, stop).runts.size() == 39,
          "judged against twice the period, every half-period pulse is a runt");
  }

  // Kind and time of a runt
  {
    auto m = clock_moves(20);
    m[7].first -= 100e-12;
    Wave w = build(m, 0, stop);
    auto r = find_runts(w.t, w.v, kVdd, kPeriod, 0.4, 0, stop);
    bool ok = r.runts.size() == 1 && r.runts[0].high && std::fabs(r.runts[0].width - 25e-12) < 1e-12 &&
              std::fabs(r.runts[0].time - (100e-12 + 3 * kPeriod + 5e-12)) < 1e-12;
    check(ok, "a short high pulse is reported high, 25 ps wide, at its rise");
  }

  // Garbled input fails
  {
    Wave w = build(clock_moves(4), 0, 1.1e-9);
    auto nan = w;
    nan.v[50] = std::numeric_limits<double>::quiet_NaN();
    check(throws([&] { find_runts(nan.t, nan.v, kVdd, kPeriod, 0.4, 0, 1e-9); }), "a NaN sample fails");
    auto back = w;
    back.t[60] = back.t[58];
    back.t[59] = back.t[61];
    check(throws([&] { find_runts(back.t, back.v, kVdd, kPeriod, 0.4, 0, 1e-9); }), "time going backwards fails");
    auto shorter = w;
    shorter.v.pop_back();
    check(throws([&] { find_runts(shorter.t, shorter.v, kVdd, kPeriod, 0.4, 0, 1e-9); }),
          "unequal lengths fail");
    check(throws([&] { find_runts({}, {}, kVdd, kPeriod, 0.4, 0, 1e-9); }), "an empty waveform fails");
    check(throws([&] { find_runts(w.t, w.v, kVdd, 0, 0.4, 0, 1e-9); }), "a zero period fails");
    check(throws([&] { find_runts(w.t, w.v, kVdd, kPeriod, 0.4, 0, 5e-9); }), "a window past the run fails");
  }

  // Period and phase helpers
  {
    std::vector<double> edges = {0, 250e-12, 500e-12, 760e-12, 1000e-12};
    check(std::fabs(median_period(edges) - 250e-12) < 1e-15, "median period of 250, 250, 260, 240 ps is 250 ps");
    check(throws([&] { median_period({0, 1e-10}); }), "two edges give no period");
    check(std::fabs(phase_after(edges, 250e-12, 562.5e-12) - 0.25) < 1e-9, "an event 62.5 ps after an edge is at 1/4");
    check(throws([&] { phase_after(edges, 250e-12, -1e-12); }), "an event before every edge fails");
  }

  // Raw file's last point: voltages kept, branch currents and device nodes left out, garbled file fails
  {
    const std::string path = "build/tests/glitch_raw.txt";
    std::ofstream out(path);
    out << "Title: t\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tckout\tvoltage\n"
        << "\t2\tvdd#branch\tcurrent\n\t3\txretain.en\tvoltage\nValues:\n"
        << " 0\t0\n\t0.1\n\t-1e-6\n\t0.7\n 1\t1e-9\n\t0.2\n\t-2e-6\n\t0.65\n";
    out.close();
    auto last = raw_last_point(path);
    check(last.size() == 2 && std::fabs(last["ckout"] - 0.2) < 1e-12 && std::fabs(last["xretain.en"] - 0.65) < 1e-12,
          "the raw file's last point holds its two node voltages");
    std::ofstream cut(path);
    cut << "Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tckout\tvoltage\n"
        << "Values:\n 0\t0\n\t0.1\n 1\t1e-9\n";
    cut.close();
    check(throws([&] { raw_last_point(path); }), "a raw file cut short fails");
    check(throws([&] { raw_last_point("build/tests/no_such_file.raw"); }), "a missing raw file fails");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
