// Divider measurement tests
#include "check.hpp"
#include "part_div.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

using namespace sealock;
using namespace sealock_test;

namespace {


constexpr double kT = 250e-12;
constexpr double kDelay = 16e-12;

// CK rising every 250 ps from 1 ns; DIV rises 16 ps after every edge in rises, high for high edges
DividerTrace trace_of(const std::vector<int>& rises, int high, int modulus) {
  DividerTrace t;
  for (int k = 0; k < 200; ++k) t.ck_rise.push_back(1e-9 + k * kT);
  for (int k : rises) {
    t.div_rise.push_back(t.ck_rise[k] + kDelay);
    t.div_fall.push_back(t.ck_rise[k + high] + kDelay);
  }
  t.modulus.push_back({0, modulus});
  return t;
}

std::vector<int> every(int first, int step, int count) {
  std::vector<int> v;
  for (int i = 0; i < count; ++i) v.push_back(first + i * step);
  return v;
}

}  // namespace

int main() {
  // Launch edge: the last CK rise before DIV's
  {
    auto t = trace_of(every(10, 16, 4), 8, 16);
    check(launch_edge(t.ck_rise, t.div_rise[1]) == 26, "a DIV rise 16 ps after edge 26 is launched by edge 26");
    check(throws([&] { launch_edge(t.ck_rise, 0.5e-9); }), "a DIV rise before every CK edge fails");
    check(throws([&] { launch_edge(t.ck_rise, 1e-9 + 199 * kT + 2 * kT); }),
          "a DIV rise two periods after the last CK edge fails");
  }

  // Periods: counts, delay and duty of a known divide by 16
  {
    auto t = trace_of(every(10, 16, 5), 8, 16);
    auto p = divider_periods(t);
    check(p.size() == 4, "four periods between five rises");
    check(!p.empty() && p[0].edges == 16 && p[0].modulus == 16, "a divide by 16 counts 16 edges");
    check(!p.empty() && near(p[0].delay, kDelay, 1e-15), "CK to DIV delay of 16 ps");
    check(!p.empty() && near(p[0].duty_pct, 50, 1e-6), "8 of 16 edges high is 50%");
    check(!p.empty() && near(p[0].ck_period, kT, 1e-15), "CK period of 250 ps");
  }
  {
    auto t = trace_of(every(10, 15, 5), 7, 16);
    auto p = divider_periods(t);
    check(!p.empty() && p[0].edges == 15 && p[0].edges != p[0].modulus, "a divide by 15 at modulus 16 shows as 15");
    auto h = trace_of(every(10, 16, 3), 4, 16);
    auto q = divider_periods(h);
    check(!q.empty() && near(q[0].duty_pct, 25, 1e-6), "4 of 16 edges high is 25%, not 75%");
  }
  {
    auto t = trace_of(every(10, 16, 5), 8, 16);
    t.changes.push_back(t.ck_rise[30]);
    auto p = divider_periods(t);
    bool spans = false;
    for (const auto& x : p) spans |= x.start < t.ck_rise[30] && x.end > t.ck_rise[30];
    check(p.size() == 3 && !spans, "a period holding a modulus change is left out");
    auto u = trace_of(every(10, 16, 3), 8, 16);
    u.div_fall.clear();
    check(throws([&] { divider_periods(u); }), "a period with no DIV fall fails");
    auto v = trace_of(every(10, 16, 3), 8, 16);
    v.modulus.clear();
    check(throws([&] { divider_periods(v); }), "a period with no modulus set fails");
  }
  {
    // A slower CK from edge 30 on: periods across the change are left out
    auto t = trace_of(every(10, 16, 5), 8, 16);
    for (size_t k = 30; k < t.ck_rise.size(); ++k) t.ck_rise[k] += (k - 30) * 50e-12;
    for (size_t i = 0; i < t.div_rise.size(); ++i) {
      size_t k = 10 + 16 * i;
      t.div_rise[i] = t.ck_rise[k] + kDelay;
      t.div_fall[i] = t.ck_rise[k + 8] + kDelay;
    }
    auto p = divider_periods(t);
    bool across = false;
    for (const auto& x : p) across |= x.start < t.ck_rise[30] && x.end > t.ck_rise[30];
    check(!across && p.size() == 3, "periods across a CK frequency change are left out");
  }

  // SYNC reloads: REFB 0.2 of a period before edge 40, DIV realigned to rise N edges later
  {
    std::vector<int> rises = {10, 26, 50, 60, 70};
    auto t = trace_of(rises, 5, 10);
    t.refb_rise = {t.ck_rise[40] - 0.2 * kT};
    t.sync_at_refb = {1};
    auto r = sync_reloads(t);
    check(r.size() == 1 && r[0].edges == 10, "reload: DIV next rises 10 edges after the edge nearest REFB");
    check(r.size() == 1 && r[0].next_edges == 10, "reload: the period after it is 10");
    check(r.size() == 1 && near(r[0].phase, -0.2, 1e-9), "reload: REFB 0.2 period early");
    check(r.size() == 1 && r[0].start_edges == 14 && !r[0].div_high, "reload: start state 14 edges after a rise, DIV low");
  }
  {
    // The early rise: DIV rises at the first edge after the reload
    std::vector<int> rises = {10, 26, 41, 50, 60};
    auto t = trace_of(rises, 5, 10);
    t.div_fall[2] = t.ck_rise[42] + kDelay;
    t.refb_rise = {t.ck_rise[40] - 0.2 * kT};
    t.sync_at_refb = {1};
    auto r = sync_reloads(t);
    check(r.size() == 1 && r[0].edges == 1, "an early rise after the reload shows as 1 edge");
  }
  {
    // A rise launched by the edge nearest REFB belongs to the old count; REFB late by 0.3 counts from that edge
    std::vector<int> rises = {30, 40, 50, 60};
    auto t = trace_of(rises, 5, 10);
    t.refb_rise = {t.ck_rise[40] + 0.3 * kT};
    t.sync_at_refb = {1};
    auto r = sync_reloads(t);
    check(r.size() == 1 && r[0].edges == 10 && near(r[0].phase, 0.3, 1e-9), "REFB late: counted from its nearest edge");
    t.sync_at_refb = {0};
    check(sync_reloads(t).empty(), "REFB with SYNC low reloads nothing");
    t.sync_at_refb = {};
    check(throws([&] { sync_reloads(t); }), "SYNC not sampled at every REFB rise fails");
    auto u = trace_of({10, 20}, 5, 10);
    u.refb_rise = {u.ck_rise[40]};
    u.sync_at_refb = {1};
    check(throws([&] { sync_reloads(u); }), "DIV never rising after a reload fails");
  }

  // Trace from waveforms: a missing column fails
  {
    Waveforms w;
    w.time = {0, 1e-9};
    for (const char* n : {"ck", "div", "refb", "sync", "rst", "n0", "n1", "n2", "n3"}) w.columns[n] = {0, 0};
    check(throws([&] { divider_trace(w, 0.7); }), "a trace without n4 fails");
    w.columns["n4"] = {0.7, 0.7};
    w.columns["n1"] = {0.7, 0.7};
    auto t = divider_trace(w, 0.7);
    check(modulus_at(t, 0.5e-9) == 18, "N pins 10010 read as 18");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
