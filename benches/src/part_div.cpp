// Divider part of the blocks bench
#include "part_div.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>

namespace sealock {

namespace {

constexpr int kModulusA = 18;
constexpr int kModulusB = 10;

bool inside(double t, double lo, double hi) { return t >= lo && t <= hi; }

std::string ghz(double f) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3g", f * 1e-9);
  return text;
}

}  // namespace

int modulus_at(const DividerTrace& trace, double t) {
  int n = 0;
  for (const auto& [from, value] : trace.modulus)
    if (from <= t) n = value;
  if (n == 0) throw MeasureError("no modulus set at the time asked");
  return n;
}

size_t launch_edge(const std::vector<double>& ck_rise, double t) {
  auto it = std::lower_bound(ck_rise.begin(), ck_rise.end(), t);
  if (it == ck_rise.begin()) throw MeasureError("DIV rises before the first CK edge");
  size_t k = static_cast<size_t>(it - ck_rise.begin()) - 1;
  if (k > 0 && t - ck_rise[k] > ck_rise[k] - ck_rise[k - 1])
    throw MeasureError("DIV rises more than a CK period after its last CK edge");
  return k;
}

std::vector<DividerPeriod> divider_periods(const DividerTrace& trace) {
  const auto& ck = trace.ck_rise;
  std::vector<DividerPeriod> out;
  for (size_t i = 0; i + 1 < trace.div_rise.size(); ++i) {
    double r0 = trace.div_rise[i], r1 = trace.div_rise[i + 1];
    size_t k0 = launch_edge(ck, r0), k1 = launch_edge(ck, r1);
    if (k0 == 0 || k1 <= k0) continue;

    // Skip a period that holds a reset, a SYNC arm, a modulus change or a CK frequency change
    double lo = ck[k0 - 1], hi = r1;
    bool disturbed = false;
    for (double t : trace.changes) disturbed |= inside(t, lo, hi);
    for (size_t j = 0; j < trace.refb_rise.size(); ++j)
      disturbed |= trace.sync_at_refb[j] > 0.5 && inside(trace.refb_rise[j], lo, hi);
    for (const auto& [a, b] : trace.resets) disturbed |= b >= lo && a <= hi;
    double shortest = 1e300, longest = 0;
    for (size_t k = k0; k <= k1; ++k) {
      shortest = std::min(shortest, ck[k] - ck[k - 1]);
      longest = std::max(longest, ck[k] - ck[k - 1]);
    }
    disturbed |= longest > 1.01 * shortest;
    if (disturbed) continue;

    DividerPeriod p;
    p.start = r0;
    p.end = r1;
    p.modulus = modulus_at(trace, r0);
    p.edges = static_cast<int>(k1 - k0);
    p.ck_period = (ck[k1] - ck[k0 - 1]) / static_cast<double>(k1 - k0 + 1);
    p.delay = r0 - ck[k0];
    auto fall = std::upper_bound(trace.div_fall.begin(), trace.div_fall.end(), r0);
    if (fall == trace.div_fall.end() || *fall > r1) throw MeasureError("DIV does not fall within a period");
    p.duty_pct = 100.0 * (*fall - r0) / (r1 - r0);
    out.push_back(p);
  }
  return out;
}

std::vector<SyncReload> sync_reloads(const DividerTrace& trace) {
  const auto& ck = trace.ck_rise;
  std::vector<SyncReload> out;
  if (trace.refb_rise.size() != trace.sync_at_refb.size()) throw MeasureError("SYNC not sampled at every REFB rise");
  for (size_t j = 0; j < trace.refb_rise.size(); ++j) {
    double t = trace.refb_rise[j];
    bool held = false;
    for (const auto& [a, b] : trace.resets) held |= inside(t, a, b);
    if (trace.sync_at_refb[j] < 0.5 || held) continue;

    // The CK edge nearest REFB stands for the injected one
    auto it = std::lower_bound(ck.begin(), ck.end(), t);
    if (it == ck.end() || it == ck.begin()) throw MeasureError("REFB rises outside the CK edges");
    size_t k0 = static_cast<size_t>(it - ck.begin());
    if (t - ck[k0 - 1] < ck[k0] - t) --k0;
    if (k0 == 0) throw MeasureError("REFB rises at the first CK edge");

    SyncReload s;
    s.refb = t;
    s.phase = (t - ck[k0]) / (ck[k0] - ck[k0 - 1]);
    s.modulus = modulus_at(trace, t);

    // First DIV rise launched after that edge; a rise launched by the edge itself belongs to the old count
    size_t ka = 0;
    auto rise = std::upper_bound(trace.div_rise.begin(), trace.div_rise.end(), ck[k0]);
    for (; rise != trace.div_rise.end(); ++rise) {
      ka = launch_edge(ck, *rise);
      if (ka > k0) break;
    }
    if (rise == trace.div_rise.end()) throw MeasureError("DIV never rises after a SYNC reload");
    s.edges = static_cast<int>(ka - k0);
    if (rise + 1 != trace.div_rise.end()) {
      bool disturbed = false;
      for (double c : trace.changes) disturbed |= inside(c, *rise, *(rise + 1));
      for (size_t i = 0; i < trace.refb_rise.size(); ++i)
        disturbed |= trace.sync_at_refb[i] > 0.5 && inside(trace.refb_rise[i], *rise, *(rise + 1));
      if (!disturbed) s.next_edges = static_cast<int>(launch_edge(ck, *(rise + 1)) - ka);
    }

    // Start state: edges since the last DIV rise before REFB, and DIV's level there
    double last_change = 0;
    for (double c : trace.changes)
      if (c < t) last_change = std::max(last_change, c);
    auto before = std::lower_bound(trace.div_rise.begin(), trace.div_rise.end(), t);
    if (before != trace.div_rise.begin() && *(before - 1) > last_change) {
      size_t kp = launch_edge(ck, *(before - 1));
      s.start_edges = static_cast<int>(k0) - static_cast<int>(kp);
      auto fall = std::lower_bound(trace.div_fall.begin(), trace.div_fall.end(), t);
      s.div_high = fall == trace.div_fall.begin() || *(fall - 1) < *(before - 1);
    } else {
      s.start_edges = -1;
    }
    out.push_back(s);
  }
  return out;
}

DividerTrace divider_trace(const Waveforms& w, double vdd) {
  DividerTrace trace;
  double half = vdd / 2;
  const auto& time = w.time;
  trace.ck_rise = crossings(time, w.at("ck"), half, Edge::rising);
  trace.div_rise = crossings(time, w.at("div"), half, Edge::rising);
  trace.div_fall = crossings(time, w.at("div"), half, Edge::falling);
  trace.refb_rise = crossings(time, w.at("refb"), half, Edge::rising);
  for (double t : trace.refb_rise) trace.sync_at_refb.push_back(sample(time, w.at("sync"), t) > half ? 1 : 0);

  // Held intervals from RST
  auto rst_up = crossings(time, w.at("rst"), half, Edge::rising);
  auto rst_down = crossings(time, w.at("rst"), half, Edge::falling);
  double start = w.at("rst").front() > half ? time.front() : -1;
  size_t u = 0, d = 0;
  while (true) {
    if (start < 0) {
      if (u == rst_up.size()) break;
      start = rst_up[u++];
    }
    while (d < rst_down.size() && rst_down[d] < start) ++d;
    double end = d < rst_down.size() ? rst_down[d++] : time.back();
    trace.resets.push_back({start, end});
    trace.changes.push_back(start);
    trace.changes.push_back(end);
    start = -1;
  }

  // Modulus from the N pins, every change of the decoded value
  const char* pins[] = {"n0", "n1", "n2", "n3", "n4"};
  int last = -1;
  for (size_t i = 0; i < time.size(); ++i) {
    int n = 0;
    for (int b = 0; b < 5; ++b)
      if (w.at(pins[b])[i] > half) n |= 1 << b;
    if (n == last) continue;
    if (last >= 0) trace.changes.push_back(time[i]);
    trace.modulus.push_back({time[i], n});
    last = n;
  }
  std::sort(trace.changes.begin(), trace.changes.end());
  return trace;
}

Figures div_blocks(const Setup& s, const std::string& cells, double f_lo_hz, double f_hi_hz) {
  if (!(f_lo_hz > 0) || !(f_hi_hz > f_lo_hz)) throw MeasureError("the divider needs 0 < f_lo < f_hi");
  Figures fig;
  double vdd = header_vdd(read_text(s.header)), cpu = child_cpu_minutes();
  bool ok = true;
  auto print = [&](const std::string& name, double value) {
    fig[name] = value;
    std::cout << name << " = " << value << "\n";
  };

  // Two runs: at f_hi the counts and two SYNC reloads, at f_lo the counts and a pause with its reload
  // The run at f_lo steps at 3 ps: at 4 ps it stopped on its time step at ff_cold where CK stops for the pause
  struct Run {
    std::string where;
    double f;
    int n1, n2, pause;
    const char* tmax;
    size_t reloads;
  };
  const Run runs[] = {{"fhi", f_hi_hz, kModulusA, kModulusB, 0, "3p", 2},
                      {"flo", f_lo_hz, kModulusB, kModulusA, 1, "3p", 1}};
  int reload_index = 0;
  for (const auto& r : runs) {
    std::string folder = s.dir + "/div_" + r.where;
    std::ostringstream params;
    params << ".param f=" << r.f << "\n.param n1=" << r.n1 << "\n.param n2=" << r.n2 << "\n.param pause=" << r.pause
           << "\n.param tmax=" << r.tmax << "\n";
    prepare_folder(s, folder, cells, params.str());
    progress("divider at " + ghz(r.f) + " GHz: counts at " + std::to_string(r.n1) + " and " + std::to_string(r.n2) +
             (r.pause ? ", a pause and a SYNC reload" : ", two SYNC reloads"));
    auto run = run_ngspice(folder, s.root + "/benches/blk_div.sp");
    auto figure = [&](const std::string& name) {
      auto it = run.figures.find(name);
      if (it == run.figures.end()) throw MeasureError("the divider deck printed no " + name);
      return it->second;
    };
    if (figure("t_end") < figure("t_stop") * (1 - 1e-9)) throw MeasureError("the divider run stopped early");
    Waveforms w = read_wrdata(folder + "/blk_div.txt", {"ck", "div", "refb", "sync", "rst", "n0", "n1", "n2", "n3", "n4"});
    DividerTrace trace = divider_trace(w, vdd);

    // Counts and duty at both moduli
    auto periods = divider_periods(trace);
    std::vector<double> delays;
    for (int n : {kModulusB, kModulusA}) {
      int seen = 0, wrong = 0;
      double duty = 0;
      for (const auto& p : periods) {
        if (p.modulus != n || std::fabs(p.ck_period * r.f - 1) > 0.02) continue;
        ++seen;
        wrong += p.edges != n;
        duty = std::max(duty, std::fabs(p.duty_pct - 50));
        delays.push_back(p.delay);
        if (seen == 1) print("div_count_n" + std::to_string(n) + "_" + r.where, p.edges);
      }
      print("div_periods_n" + std::to_string(n) + "_" + r.where, seen);
      print("div_duty_dev_n" + std::to_string(n) + "_" + r.where + "_pct", duty);
      if (seen == 0 || wrong > 0 || duty > 50.0 / n + 2) ok = false;
    }

    // Reload on SYNC: DIV's next rise is N edges from the one nearest REFB, with no rise before it
    auto reloads = sync_reloads(trace);
    if (reloads.size() != r.reloads) ok = false;
    for (const auto& x : reloads) {
      std::string key = "sync" + std::to_string(++reload_index);
      print(key + "_edges", x.edges);
      print(key + "_next_edges", x.next_edges);
      print(key + "_modulus", x.modulus);
      print(key + "_start_edges", x.start_edges);
      print(key + "_div_high", x.div_high ? 1 : 0);
      print(key + "_refb_phase", x.phase);
      if (x.edges != x.modulus || x.next_edges != x.modulus) ok = false;
    }

    // Held through the pause: DIV stays low from 1 ns after RST rises
    if (r.pause) {
      double held_max = 0;
      for (const auto& [a, b] : trace.resets)
        for (size_t i = 0; i < w.time.size(); ++i)
          if (a > w.time.front() && w.time[i] > a + 1e-9 && w.time[i] < b) held_max = std::max(held_max, w.at("div")[i]);
      if (trace.resets.size() < 2) ok = false;
      print("div_held_max_v", held_max);
      if (held_max > 0.1 * vdd) ok = false;
    }

    // Delay from CK to DIV: a ring edge plus one flop, the same at every rise
    if (delays.empty()) {
      ok = false;
    } else {
      double mean = 0, lo = 1e300, hi = -1e300;
      for (double x : delays) {
        mean += x / delays.size();
        lo = std::min(lo, x);
        hi = std::max(hi, x);
      }
      print("t_ck_to_div_" + r.where + "_ps", mean * 1e12);
      print("t_ck_to_div_spread_" + r.where + "_ps", (hi - lo) * 1e12);
      if (!(mean > 0) || mean > 0.5 / f_hi_hz || hi - lo > 1e-12) ok = false;
    }
    print("div_power_" + r.where + "_uw", figure("power_uw"));
  }
  print("f_lo_ghz", f_lo_hz * 1e-9);
  print("f_hi_ghz", f_hi_hz * 1e-9);

  // The delay reported is the run at f_hi, with the finer steps (the model takes DIV's delay from the alignment part)
  if (fig.count("t_ck_to_div_fhi_ps")) print("t_ck_to_div_ps", fig["t_ck_to_div_fhi_ps"]);
  print("div_ok", ok ? 1 : 0);
  std::cout << "cpu_min_div = " << child_cpu_minutes() - cpu << "\n";
  if (!ok) throw MeasureError("the divider missed a count, a reload, the pause or its delay at " + s.corner);
  return fig;
}

}  // namespace sealock
