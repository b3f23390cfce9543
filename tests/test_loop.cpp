// Loop measurement tests
#include "check.hpp"
#include "bench.hpp"
#include "measure.hpp"
#include "tune.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace sealock;
using namespace sealock_test;

namespace {


const double kPeriod = 4e-9, kFirst = 1e-9, kRing = 250e-12;

// A rail-to-rail signal on a 1 ps grid: 0, rising over 10 ps at each rise, falling over 10 ps at each fall
std::vector<double> pulses(const std::vector<double>& time, const std::vector<double>& rises, double high) {
  std::vector<double> v(time.size(), 0);
  for (size_t i = 0; i < time.size(); ++i)
    for (double r : rises) {
      double t = time[i] - r;
      if (t <= 0 || t >= high + 10e-12) continue;
      v[i] = t < 10e-12 ? t / 10e-12 : t < high ? 1 : 1 - (t - high) / 10e-12;
    }
  return v;
}

// The loop's columns over a few REF cycles: REF at the pin 30 ps after the source's rise, REFB 20 ps later, DIV
// div_after_refb after REFB and the strobe on DIV; the ring falls 16 times a period 10 ps after REFB's grid
Waveforms loop_waves(int cycles, double div_after_refb) {
  Waveforms w;
  for (double t = 0; t < kFirst + cycles * kPeriod; t += 1e-12) w.time.push_back(t);
  std::vector<double> ref, refb, div, ring, ckout;
  for (int k = 0; k < cycles; ++k) {
    double r = kFirst + k * kPeriod + 30e-12;
    ref.push_back(r);
    refb.push_back(r + 20e-12);
    div.push_back(r + 20e-12 + div_after_refb);
    for (int m = 0; m < 16; ++m) {
      // rises placed so that each fall crosses mid-rail 10 ps after REFB's grid
      ring.push_back(r + 20e-12 + 10e-12 + m * kRing - kRing / 2 - 5e-12);
      ckout.push_back(r + 20e-12 + 40e-12 + m * kRing);
    }
  }
  w.columns["ref"] = pulses(w.time, ref, kPeriod / 2);
  w.columns["refb"] = pulses(w.time, refb, kPeriod / 2);
  w.columns["div"] = pulses(w.time, div, kPeriod / 2);
  w.columns["strobe"] = w.columns["div"];
  w.columns["ninj"] = pulses(w.time, ring, kRing / 2);
  w.columns["ckout"] = pulses(w.time, ckout, kRing / 2);
  return w;
}

}  // namespace

int main() {
  // SPE on DIV minus REFB at the sampler's ports: DIV 17 ps after REFB and on the strobe gives 17 ps, not 0
  {
    Waveforms w = loop_waves(4, 17e-12);
    LoopEdges e = loop_edges(w, 1.0);
    auto ref = edge_by_cycle(e.ref_rise, kFirst, kPeriod, 4);
    auto refb = edge_by_cycle(e.refb_rise, kFirst, kPeriod, 4);
    auto div = edge_by_cycle(e.div_rise, kFirst, kPeriod, 4);
    SettledPhase p = settled_phase(ref, refb, div, {1, 2, 3});
    check(p.count == 3 && near(p.mean, 17e-12, 0.01e-12), "DIV 17 ps after REFB, on the strobe: SPE 17 ps");
    check(near(p.max_abs, 17e-12, 0.01e-12), "DIV 17 ps after REFB: worst 17 ps");
    check(near(p.insertion, 37e-12, 0.01e-12), "insertion from REF's pin 37 ps");
    Waveforms early = loop_waves(4, -6e-12);
    LoopEdges f = loop_edges(early, 1.0);
    SettledPhase q = settled_phase(edge_by_cycle(f.ref_rise, kFirst, kPeriod, 4), edge_by_cycle(f.refb_rise, kFirst, kPeriod, 4),
                                   edge_by_cycle(f.div_rise, kFirst, kPeriod, 4), {0, 1, 2, 3});
    check(near(q.mean, -6e-12, 0.01e-12), "DIV 6 ps before REFB: SPE -6 ps");
    check(ring_count_misses(e.ring_fall, refb, 0, 3, 16).empty(), "16 ring edges in every REF period");
  }

  // A worst picked from unequal values, in both orders
  {
    std::vector<double> ref = {0, 4e-9, 8e-9, 12e-9};
    std::vector<double> refb = {20e-12, 4e-9 + 20e-12, 8e-9 + 20e-12, 12e-9 + 20e-12};
    std::vector<double> div = {refb[0] + 3e-12, refb[1] - 12e-12, refb[2] + 5e-12, refb[3] + 1e-12};
    std::vector<double> reversed = {refb[0] + 1e-12, refb[1] + 5e-12, refb[2] - 12e-12, refb[3] + 3e-12};
    SettledPhase a = settled_phase(ref, refb, div, {0, 1, 2, 3});
    SettledPhase b = settled_phase(ref, refb, reversed, {0, 1, 2, 3});
    check(near(a.max_abs, 12e-12, 1e-15) && near(b.max_abs, 12e-12, 1e-15), "phase worst 12 ps in both orders");
    check(near(a.mean, -0.75e-12, 1e-15) && near(b.mean, -0.75e-12, 1e-15), "phase mean -0.75 ps in both orders");
    check(worse(5, -12) == -12 && worse(-12, 5) == -12, "worse of 5 and -12 is -12 in both orders");
    check(worse(30.5, 2) == 30.5 && worse(2, 30.5) == 30.5, "worse of 30.5 and 2 is 30.5 in both orders");
    check(throws([] { worse(std::nan(""), 1); }), "worse of a missing figure fails");
  }

  // Jitter over two settled spans: the worse span, in both orders
  {
    auto run = [](int jittered_cycle) {
      Waveforms w = loop_waves(6, 0);
      LoopEdges e = loop_edges(w, 1.0);
      // move one CKOUT edge of the jittered cycle by +3 ps and the next by -2 ps: 5 ps peak to peak there
      for (size_t i = 0; i < e.ckout_rise.size(); ++i)
        if (e.ckout_rise[i] > kFirst + jittered_cycle * kPeriod + 1e-9 && e.ckout_rise[i] < kFirst + jittered_cycle * kPeriod + 1.2e-9) {
          e.ckout_rise[i] += 3e-12;
          e.ckout_rise[i + 1] -= 2e-12;
          e.ckout_fall[i] += 3e-12;
          e.ckout_fall[i + 1] -= 2e-12;
          break;
        }
      auto refb = edge_by_cycle(e.refb_rise, kFirst, kPeriod, 6);
      std::vector<double> current(w.time.size(), -1e-3);
      return span_figures(e, refb, {1, 2, 4, 5}, kPeriod, kRing, w.time, current, 0.7);
    };
    SpanFigures first = run(1), last = run(5);
    check(near(first.dj, 5e-12, 0.05e-12), "jitter 5 ps from the first span");
    check(near(last.dj, 5e-12, 0.05e-12), "jitter 5 ps from the last span");
    check(near(first.power_w, 0.7e-3, 1e-6), "power 0.7 mW from 1 mA at 0.7 V");
    check(near(first.duty_pct, 50, 0.1), "duty 50%");
    check(cycle_spans({1, 2, 4, 5}) == std::vector<std::pair<int, int>>({{1, 3}, {4, 6}}), "settled cycles split in two spans");
    check(throws([] { cycle_spans({2, 1}); }), "settled cycles out of order fail");
  }

  // Ring edges in every REF period, and lock
  {
    Waveforms w = loop_waves(4, 2e-12);
    LoopEdges e = loop_edges(w, 1.0);
    auto refb = edge_by_cycle(e.refb_rise, kFirst, kPeriod, 4);
    std::vector<double> fewer = e.ring_fall, more = e.ring_fall;
    fewer.erase(fewer.begin() + 20);            // cycle 1 loses one
    more.insert(more.begin() + 40, more[39] + 100e-12);  // cycle 2 gains one
    check(ring_count_misses(fewer, refb, 0, 3, 16) == std::vector<int>({1}), "a REF period with 15 ring edges is found");
    check(ring_count_misses(more, refb, 0, 3, 16) == std::vector<int>({2}), "a REF period with 17 ring edges is found");
    SettledPhase p = settled_phase(edge_by_cycle(e.ref_rise, kFirst, kPeriod, 4), refb,
                                   edge_by_cycle(e.div_rise, kFirst, kPeriod, 4), {0, 1, 2, 3});
    check(loop_locked(p, {1, 0, 1}, {}, 10e-12), "locked: 2 ps, both decisions, every count right");
    check(!loop_locked(p, {1, 0, 1}, {1}, 10e-12), "not locked with a REF period's ring count wrong");
    check(!loop_locked(p, {1, 1, 1}, {}, 10e-12), "not locked with one-sided decisions");
    SettledPhase far = p;
    far.max_abs = 10.5e-12;
    check(!loop_locked(far, {1, 0}, {}, 10e-12), "not locked 10.5 ps from REFB");
    check(throws([&] { loop_locked(p, {1, 3}, {}, 10e-12); }), "a garbled decision fails");
  }

  // Missing or garbled input fails
  {
    Waveforms w = loop_waves(3, 17e-12);
    Waveforms no_refb = w;
    no_refb.columns.erase("refb");
    check(throws([&] { loop_edges(no_refb, 1.0); }), "no REFB column fails");
    LoopEdges e = loop_edges(w, 1.0);
    auto ref = edge_by_cycle(e.ref_rise, kFirst, kPeriod, 4);
    auto refb = edge_by_cycle(e.refb_rise, kFirst, kPeriod, 4);
    auto div = edge_by_cycle(e.div_rise, kFirst, kPeriod, 4);
    check(std::isnan(refb[3]), "a cycle past the run has no edge");
    check(throws([&] { settled_phase(ref, refb, div, {2, 3}); }), "a settled cycle without edges fails");
    check(throws([&] { settled_phase(ref, refb, div, {}); }), "no settled cycle fails");
    check(throws([&] { settled_phase(ref, refb, div, {7}); }), "a settled cycle outside the run fails");
    std::vector<double> doubled = e.div_rise;
    doubled.insert(doubled.begin() + 1, doubled[0] + 1e-9);
    check(throws([&] { edge_by_cycle(doubled, kFirst, kPeriod, 3); }), "two DIV edges in one REF cycle fail");
    auto later = edge_by_cycle(doubled, kFirst, kPeriod, 3, 1);
    check(std::isnan(later[0]) && near(later[1], div[1], 1e-18), "a cycle before the first read is left unread");
    check(throws([&] { ring_count_misses(e.ring_fall, refb, 0, 3, 16); }), "a ring count past the last REFB fails");
    check(throws([&] { edge_by_cycle(e.div_rise, kFirst, 0, 3); }), "no REF period fails");
  }

  // A staged run's progress lines are relayed as it runs, and its figures read as run_ngspice reads them
  {
    const std::string folder = "build/tests/relay";
    std::system(("mkdir -p " + folder).c_str());
    std::ofstream(folder + "/run.sp") << "let run_stop = 12e-9\nlet run_first = 0\nlet run_period = 4e-9\nlet run_every = 1\n";
    std::ofstream(folder + "/staged.sp")
        << "staged\nv1 a 0 sin(0 1 1e9)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 12n 0 1p\n.control\n.include run.sp\n"
           "let next = run_first + run_every * run_period\nstop when time > $&next\nrun\nwhile next < run_stop\n"
           "let cycle = floor((next - run_first) / run_period + 0.5)\necho \"sealock_progress: cycle $&cycle\"\n"
           "delete all\nlet next = next + run_every * run_period\nif next < run_stop\nstop when time > $&next\nend\n"
           "resume\nend\nlet t_end = time[length(time) - 1]\nprint t_end\necho sealock_deck_done\n.endc\n.end\n";
    std::ostringstream captured;
    auto* saved = std::cerr.rdbuf(captured.rdbuf());
    RunResult r;
    bool ran = !throws([&] { r = run_ngspice_relayed(folder, "staged.sp"); });
    std::cerr.rdbuf(saved);
    check(ran && r.figures.count("t_end") && near(r.figures["t_end"], 12e-9, 1e-12), "a staged run ends at its stop time");
    check(captured.str().find("sealock-bench: cycle 1\n") != std::string::npos &&
              captured.str().find("sealock-bench: cycle 2\n") != std::string::npos,
          "a staged run's progress lines are relayed");
    check(throws([&] { run_ngspice_relayed(folder, "none.sp"); }), "a relayed run of a missing deck fails");
  }

  // The trim's correction and its step a code: 0.4% fast at 0.034% a code is 12 codes down; a slow core goes up
  {
    const double lsb = std::log(1.00034);
    check(corrected_trim(71, 4e9 * 1.004, 4e9, lsb) == 59, "0.4% fast at 0.034% a code: 12 codes down");
    check(corrected_trim(71, 4e9 / 1.004, 4e9, lsb) == 83, "0.4% slow: 12 codes up");
    check(corrected_trim(250, 4e9 / 1.01, 4e9, lsb) == 255 && corrected_trim(3, 4e9 * 1.01, 4e9, lsb) == 0,
          "the correction stays within 0 to 255");
    check(throws([&] { corrected_trim(71, std::nan(""), 4e9, lsb); }), "no frequency fails the correction");
    check(throws([&] { corrected_trim(71, 4e9, 4e9, 0); }), "no step fails the correction");
    double step = trim_step_log(4.01566e9, 71, 4.01566e9 * std::exp(-11 * 3.6e-4), 60);
    check(near(step, 3.6e-4, 1e-9), "11 codes down, ln f down by 11 x 0.036%: 0.036% a code");
    check(throws([&] { trim_step_log(4.0e9, 60, 4.01e9, 71 - 20); }), "a frequency falling with the trim fails");
    check(throws([&] { trim_step_log(4.0e9, 60, 4.01e9, 60); }), "two runs at one trim fail");
    check(throws([&] { trim_step_log(0, 71, 4.0e9, 60); }), "a missing frequency fails the step");
  }

  // A short run stops before the long one's end and its time points up to there are the long run's: the run's
  // first step and breakpoints do not depend on its stop (the tuning runs' short first run rests on it)
  {
    const std::string folder = "build/tests/short_run";
    std::system(("mkdir -p " + folder).c_str());
    for (const char* stop : {"4n", "2.5n"})
      std::ofstream(folder + "/run_" + stop + ".sp")
          << "stop at " << stop << "\nv1 a 0 pwl(0 0 200p 0 215p 1)\nb1 b 0 v = tanh(4 * (v(a) - v(c)))\nr1 b c 1k\n"
          << "c1 c 0 0.2p\nv2 d 0 pwl(0 0 3.1n 0 3.115n 1)\nr2 d c 10k\n.tran 1.5p " << stop << " 0 1.5p\n.control\nrun\n"
          << "wrdata wave.txt v(c)\nlet t_end = time[length(time) - 1]\nprint t_end\necho sealock_deck_done\n.endc\n.end\n";
    auto read_wave = [&](const std::string& stop) {
      RunResult r = run_ngspice(folder, "run_" + stop + ".sp");
      std::vector<std::pair<double, double>> points;
      std::ifstream in(folder + "/wave.txt");
      double t = 0, v = 0;
      while (in >> t >> v) points.push_back({t, v});
      return points;
    };
    auto full = read_wave("4n"), part = read_wave("2.5n");
    bool same = !part.empty() && part.size() < full.size();
    size_t shared = 0;
    for (size_t i = 0; same && i < part.size() && part[i].first < 2.4e-9; ++i, ++shared)
      same = part[i].first == full[i].first && part[i].second == full[i].second;
    check(same && shared > 1000, "a short run's time points and values are the long run's up to its stop");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
