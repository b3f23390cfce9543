// Alignment measurement tests
#include "part_align.hpp"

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

bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

bool throws(const std::function<void()>& f) {
  try {
    f();
  } catch (const MeasureError&) {
    return true;
  }
  return false;
}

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
