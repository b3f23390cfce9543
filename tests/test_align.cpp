// Alignment measurement tests
#include "check.hpp"
#include "part_align.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <string>

using namespace sealock;
using namespace sealock_test;

namespace {


// A sampler that says early whenever DIV leads its balance point, ramped up and back in 0.4 ps steps;
// a sticky sampler keeps its last answer until the offset passes it by the given amount
std::vector<Decision> ramp(double balance, double sticky) {
  std::vector<Decision> out;
  int last = 1;
  auto decide = [&](double offset, bool rising) {
    int q = last;
    if (rising && offset > balance + sticky / 2) q = 0;
    if (!rising && offset < balance - sticky / 2) q = 1;
    last = q;
    out.push_back({offset, q});
  };
  for (int k = -12; k <= 12; ++k) decide(k * 0.4e-12, true);
  for (int k = 11; k >= -12; --k) decide(k * 0.4e-12, false);
  return out;
}

// A transfer curve with slope beta through the zero, flattening beyond 10 ps
std::vector<CurvePoint> curve(double zero, double beta) {
  std::vector<CurvePoint> c;
  for (double theta : {-40, -20, -10, -5, -2, 0, 2, 5, 10, 20, 40}) {
    double x = (theta - zero) * 1e-12;
    double y = std::fabs(x) < 10e-12 ? beta * x : beta * (x > 0 ? 10e-12 + 0.2 * (x - 10e-12) : -10e-12 + 0.2 * (x + 10e-12));
    c.push_back({theta * 1e-12, y});
  }
  return c;
}

// A ring whose injection at theta moves it by move(theta); a run's REF edges carry a path offset, first_offset on
// the run's first edge and rest_offset on the others. Returns the run's injections as the bench records them.
std::vector<PlacedInjection> ring_run(const std::function<double(double)>& move, double first_offset,
                                      double rest_offset, const std::vector<double>& targets,
                                      const std::vector<double>& allowed) {
  std::vector<PlacedInjection> out;
  double shift = 0.2e-12;
  for (size_t i = 0; i < targets.size(); ++i) {
    PlacedInjection p;
    p.target = targets[i];
    p.allowed = allowed[i];
    p.shift = shift;
    p.met = targets[i] + allowed[i] - shift + (i == 0 ? first_offset : rest_offset);
    p.move = move(p.met);
    shift += p.move;
    out.push_back(p);
  }
  return out;
}

}  // namespace

int main() {
  // Sampler balance from a ramp each way
  {
    auto b = ramp(1.1e-12, 0);
    auto r = ramp_balance(b);
    check(near(r.balance, 1.2e-12, 0.21e-12), "ramp balance near +1.1 ps");
    check(near(r.hysteresis, 0, 1e-15), "a memoryless sampler has no hysteresis");
    auto m = ramp_balance(ramp(-2.3e-12, 0));
    check(near(m.balance, -2.2e-12, 0.21e-12), "ramp balance near -2.3 ps keeps its sign");
    auto h = ramp_balance(ramp(0.5e-12, 1.6e-12));
    check(near(h.hysteresis, 1.6e-12, 0.41e-12) && near(h.balance, 0.6e-12, 0.21e-12),
          "a sticky sampler shows its hysteresis, the balance stays midway");
  }

  // A ramp that never turns, turns twice, turns the wrong way or runs one way fails
  {
    auto flat = ramp(20e-12, 0);
    check(throws([&] { ramp_balance(flat); }), "a ramp that never turns fails");
    auto twice = ramp(0, 0);
    twice[3].early = 0;
    check(throws([&] { ramp_balance(twice); }), "a ramp that turns twice in a leg fails");
    auto inverted = ramp(0, 0);
    for (auto& d : inverted) d.early = 1 - d.early;
    check(throws([&] { ramp_balance(inverted); }), "EARLY turning the wrong way fails");
    auto full = ramp(0, 0);
    std::vector<Decision> one_way(full.begin(), full.begin() + 25);
    check(throws([&] { ramp_balance(one_way); }), "a ramp that runs one way fails");
    check(throws([&] { ramp_balance({}); }), "an empty ramp fails");
  }

  // Decisions read from edges: offsets in both signs, EARLY sampled after the strobe
  {
    std::vector<double> strobe = {100e-12, 400e-12}, div = {97e-12, 404e-12};
    std::vector<double> time = {0, 250e-12, 251e-12, 700e-12}, early = {0.7, 0.7, 0, 0};
    auto d = read_decisions(strobe, div, time, early, 0.35, 150e-12);
    check(d.size() == 2 && near(d[0].offset, -3e-12, 1e-15) && d[0].early == 1, "DIV 3 ps before the strobe, early");
    check(near(d[1].offset, 4e-12, 1e-15) && d[1].early == 0, "DIV 4 ps after the strobe, late");
    check(throws([&] { read_decisions(strobe, {}, time, early, 0.35, 150e-12); }), "no DIV edge fails");
  }

  // Transfer curve: zero, slope and values, both signs of the zero
  {
    auto c = curve(1.5, 0.65);
    check(near(curve_zero(c), 1.5e-12, 1e-15), "zero at +1.5 ps");
    check(near(curve_slope(c, 1.5e-12, 5.5e-12), 0.65, 1e-6), "slope 0.65 at the zero");
    check(near(curve_value(c, 3.5e-12), 0.65 * 2e-12, 1e-15), "value between points");
    auto m = curve(-1.5, 0.5);
    check(near(curve_zero(m), -1.5e-12, 1e-15), "zero at -1.5 ps");
    check(near(curve_slope(m, -1.5e-12, 5.5e-12), 0.5, 1e-6), "slope 0.5 at the zero");
    check(curve_value(c, 30e-12) > 0 && curve_value(c, -30e-12) < 0, "late REF retards, early REF advances");
  }

  // A curve that never crosses, has one point or runs backwards fails
  {
    std::vector<CurvePoint> above = {{-2e-12, 1e-12}, {2e-12, 3e-12}};
    check(throws([&] { curve_zero(above); }), "a curve that never crosses zero fails");
    check(throws([&] { curve_value({{0, 0}}, 0); }), "a one-point curve fails");
    std::vector<CurvePoint> backwards = {{2e-12, 1e-12}, {-2e-12, -1e-12}};
    check(throws([&] { curve_value(backwards, 0); }), "a curve not ascending in theta fails");
    check(throws([&] { curve_value(curve(0, 0.6), 50e-12); }), "theta outside the curve fails");
    check(throws([&] { curve_slope(curve(0, 0.6), 0, 1e-12); }), "a slope from one point fails");
  }

  // Placement learned from a run: a hand-worked case, moves 0.5 theta + 0.5 ps, path offsets 1 ps on the first
  // edge and 0.5 ps on the rest, one theta beyond the run's span (continued along the outer segment)
  {
    const double ps = 1e-12;
    std::vector<PlacedInjection> run = {{0, 0, 1 * ps, 0, 1 * ps},
                                        {10 * ps, 0, 9.5 * ps, 1 * ps, 5.25 * ps},
                                        {-10 * ps, 0, -15.75 * ps, 6.25 * ps, -7.375 * ps}};
    auto a = learned_shifts(run, {2 * ps, -4 * ps, 6 * ps, 20 * ps});
    check(a.size() == 4 && near(a[0], -1 * ps, 1e-18) && near(a[1], 1 * ps, 1e-18) && near(a[2], -0.5 * ps, 1e-18) &&
              near(a[3], 3 * ps, 1e-18),
          "learned shifts, hand-worked: -1, +1, -0.5, +3 ps");
    // the same run listed in another order gives the same moves but another first edge
    std::vector<PlacedInjection> turned = {run[1], run[0], run[2]};
    check(!near(learned_shifts(turned, {2 * ps})[0], a[0], 0.1 * ps), "the run's first injection sets the first offset");
  }

  // A ring whose corrections reach 0.75 of theta and saturate unevenly (as at ss_cold), placed blind from 0.65
  // of theta within -20 and +13 ps, misses; placed from that pilot it meets every theta within 0.5 ps, and the
  // outer ones within 2 ps
  {
    const double ps = 1e-12;
    auto move = [ps](double theta) {
      return theta > 0 ? 40 * ps * std::tanh(theta / (53 * ps)) : 30 * ps * std::tanh(theta / (40 * ps));
    };
    std::vector<double> pilot = {0, 3 * ps, -3 * ps, 10 * ps, -10 * ps, 25 * ps, -25 * ps, 50 * ps, -50 * ps};
    std::vector<double> blind;
    double shift = 0;
    for (double t : pilot) {
      blind.push_back(shift);
      shift += std::clamp(0.65 * t, -20 * ps, 13 * ps);
    }
    auto first = ring_run(move, 1.3 * ps, -0.4 * ps, pilot, blind);
    check(std::fabs(first.back().met - pilot.back()) > 14 * ps, "placed blind, the outer injection misses by more than 14 ps");
    std::vector<double> wanted;
    for (double o : {0., -1., 1., 3., -3., 5., -5., 10., -10., 20., -20., 30., -30., 50., -50.})
      wanted.push_back((-1.7 + o) * ps);
    auto placed = ring_run(move, 1.3 * ps, -0.4 * ps, wanted, learned_shifts(first, wanted));
    double worst_inner = 0, worst = 0;
    for (size_t i = 0; i < placed.size(); ++i) {
      double miss = std::fabs(placed[i].met - wanted[i]);
      worst = std::max(worst, miss);
      if (std::fabs(wanted[i]) < 12 * ps) worst_inner = std::max(worst_inner, miss);
    }
    check(worst_inner < 0.5 * ps && worst < 2 * ps, "placed from the pilot, every injection meets its theta");
    auto again = ring_run(move, 1.3 * ps, -0.4 * ps, wanted, learned_shifts(placed, wanted));
    double worst_again = 0;
    for (size_t i = 0; i < again.size(); ++i) worst_again = std::max(worst_again, std::fabs(again[i].met - wanted[i]));
    check(worst_again < 0.2 * ps, "placed again from the placed run, closer still");
  }

  // Placement from a run too short, not finite, with two equal thetas met, or with nothing to place fails
  {
    const double ps = 1e-12;
    std::vector<PlacedInjection> run = {{0, 0, 1 * ps, 0, 1 * ps},
                                        {10 * ps, 0, 9.5 * ps, 1 * ps, 5.25 * ps},
                                        {-10 * ps, 0, -15.75 * ps, 6.25 * ps, -7.375 * ps}};
    check(throws([&] { learned_shifts({run[0], run[1]}, {0}); }), "a run of two injections fails");
    auto garbled = run;
    garbled[1].move = NAN;
    check(throws([&] { learned_shifts(garbled, {0}); }), "a move not finite fails");
    garbled = run;
    garbled[2].met = garbled[1].met;
    check(throws([&] { learned_shifts(garbled, {0}); }), "two injections meeting the same theta fail");
    check(throws([&] { learned_shifts(run, {}); }), "nothing to place fails");
    check(throws([&] { learned_shifts(run, {0, NAN}); }), "a theta not finite fails");
  }

  // The model's paths from the alignment figures: the model's REF edge is REFB, its ring edge n2's rise; the
  // injection instant is the aligned instant (REFB less NINJ's delay to DIV) less the curve's zero, so at DIV on
  // REFB the model's theta is minus the zero, for either sign of the zero
  {
    Figures a = {{"ninj_to_div_ps", 60.0}, {"ring_stage_ps", 25.0}, {"ptc_zero_ps", 4.5}};
    ModelPaths m = model_paths(a);
    check(near(m.strobe_delay_ps, 0.0, 1e-9) && near(m.div_delay_ps, 85.0, 1e-9) &&
              near(m.ckdiv_lead_ps, 25.0, 1e-9) && near(m.ptc_zero_ps, -64.5, 1e-9),
          "model paths: injection instant 64.5 ps before REFB, the strobe on REFB");
    auto theta_at_lock = [](const ModelPaths& p) {
      return p.ptc_zero_ps - p.strobe_delay_ps + p.div_delay_ps - p.ckdiv_lead_ps;
    };
    check(near(theta_at_lock(m), -4.5, 1e-9), "theta at DIV on REFB is minus the zero");
    a["ptc_zero_ps"] = -1.733;
    a["ninj_to_div_ps"] = 62.0;
    check(near(theta_at_lock(model_paths(a)), 1.733, 1e-9) && near(model_paths(a).ptc_zero_ps, -60.267, 1e-9),
          "a negative zero puts theta at lock above zero");
    auto missing = a;
    missing.erase("ring_stage_ps");
    check(throws([&] { model_paths(missing); }), "a missing path figure fails");
    auto garbled = a;
    garbled["ninj_to_div_ps"] = NAN;
    check(throws([&] { model_paths(garbled); }), "a path figure not finite fails");
  }

  // The hold range: a curve with its zero at +2 ps, largest retard 26 ps at +60, largest advance 31 ps at -70;
  // the points past the span about the zero are not counted
  {
    const double ps = 1e-12;
    std::vector<CurvePoint> curve = {{-120 * ps, -40 * ps}, {-98 * ps, -20 * ps}, {-70 * ps, -31 * ps},
                                     {-20 * ps, -15 * ps},  {2 * ps, 0},          {20 * ps, 12 * ps},
                                     {60 * ps, 26 * ps},    {102 * ps, 18 * ps},  {130 * ps, 35 * ps}};
    HoldRange h = hold_range(curve, 100 * ps);
    check(near(h.zero_ps, 2, 1e-9) && near(h.early_ps, 26, 1e-9) && near(h.late_ps, 31, 1e-9),
          "hold range: 26 ps early, 31 ps late, about a zero at +2 ps");
    check(near(h.early_pct, 0.65, 1e-9) && near(h.late_pct, 0.775, 1e-9), "hold range as a share of 4 ns");
    auto short_curve = curve;
    short_curve.pop_back();
    short_curve.pop_back();
    check(near(hold_range(short_curve, 100 * ps).early_open_ps, 58, 1e-9), "a curve short of the span on one side is open there");
    check(throws([&] { hold_range({}, 100 * ps); }), "an empty curve fails");
    // A curve that turns over at +30 ps and corrects more again at +80 (the pulse meeting the next ring edge)
    // holds only up to its first peak
    std::vector<CurvePoint> turned = {{-100 * ps, -51 * ps}, {-50 * ps, -25 * ps}, {-10 * ps, -7 * ps},
                                      {0, 0},                 {10 * ps, 6 * ps},    {30 * ps, 13 * ps},
                                      {50 * ps, 7 * ps},      {80 * ps, 22 * ps},   {105 * ps, 53 * ps}};
    HoldRange t = hold_range(turned, 100 * ps);
    check(near(t.early_ps, 13, 1e-9) && near(t.late_ps, 51, 1e-9), "hold range: 13 ps early, up to the turn at +30 ps");
    // A side that turns over needs no points out to the span; one that does not, does
    auto turned_short = turned;
    turned_short.pop_back();
    turned_short.pop_back();
    check(near(hold_range(turned_short, 100 * ps).early_ps, 13, 1e-9), "a side that turns needs no points past the turn");
    auto late_short = turned;
    late_short.erase(late_short.begin());
    HoldRange open = hold_range(late_short, 100 * ps);
    check(near(open.late_ps, 25, 1e-9) && near(open.late_open_ps, 50, 1e-9) && open.early_open_ps == 0,
          "a side that neither turns nor reaches the span is a lower bound, with its reach");
  }

  // The 4 GHz trim current from the chain part's band 10
  {
    Figures chain;
    const std::vector<int> trims = {0, 64, 128, 192, 255};
    for (size_t k = 0; k < trims.size(); ++k) {
      chain["f_ghz_b10_t" + std::to_string(trims[k])] = 3.9 + 0.1 * k;
      chain["itrim_ua_t" + std::to_string(trims[k])] = 100 + 2.0 * k;
    }
    check(near(chain_itrim(chain, 4.0e9), 102e-6, 1e-12), "a target on a table point takes its current");
    double between = chain_itrim(chain, 4.05e9);
    check(between > 102e-6 && between < 104e-6, "a target between two points lies between their currents");
    check(near(chain_itrim(chain, 5e9), 100e-6, 1e-15), "a target outside band 10 takes 100 uA");
    auto missing = chain;
    missing.erase("itrim_ua_t128");
    check(near(chain_itrim(missing, 4.0e9), 100e-6, 1e-15), "a missing figure takes 100 uA");
    check(near(chain_itrim({}, 4.0e9), 100e-6, 1e-15), "no chain part takes 100 uA");
    auto garbled = chain;
    garbled["f_ghz_b10_t64"] = -1;
    check(throws([&] { chain_itrim(garbled, 4.0e9); }), "a frequency not positive fails");
  }

  // Edges around a time
  {
    std::vector<double> edges = {1e-9, 2e-9, 3e-9};
    check(near(next_edge(edges, 1.5e-9, 2.5e-9), 2e-9, 1e-18), "next edge");
    check(near(last_edge(edges, 2.5e-9, 1.5e-9), 2e-9, 1e-18), "last edge");
    check(throws([&] { next_edge(edges, 3.5e-9, 4e-9); }), "no next edge fails");
    check(throws([&] { last_edge(edges, 2.5e-9, 2.2e-9); }), "no last edge within the floor fails");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
