// A supply step in the loop model (C9): the ring's frequency through the chain's measured step response, and
// the locked loop's run through +20 and -20 mV
#include "supply_step.hpp"

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace sealock {

namespace {

constexpr double kRefSeconds = 4e-9;  // REF period
constexpr double kNs = 1e-9;

// Integral of S_step from the step to t_after seconds: the trapezoids of the table, then the held last value
double s_step_area(const CornerFit& fit, double t_after) {
  if (t_after <= 0) return 0;
  const auto& x = fit.s_step_t_ns;
  const auto& y = fit.s_step;
  double t_ns = t_after / kNs, area = 0;
  for (size_t i = 1; i < x.size(); ++i) {
    if (t_ns <= x[i - 1]) break;
    double b = std::min(t_ns, x[i]);
    double yb = y[i - 1] + (y[i] - y[i - 1]) * (b - x[i - 1]) / (x[i] - x[i - 1]);
    area += 0.5 * (y[i - 1] + yb) * (b - x[i - 1]);
  }
  if (t_ns > x.back()) area += y.back() * (t_ns - x.back());
  return area * kNs;
}

}  // namespace

double supply_step_time(int cycle) {
  return cycle < 0 ? std::numeric_limits<double>::infinity() : cycle * kRefSeconds + 1e-9;
}

double supply_step_s(const CornerFit& fit, double t_after) {
  if (t_after < 0) return 0;
  if (fit.s_step.empty()) throw MeasureError("model: the fit holds no supply-step response");
  const auto& x = fit.s_step_t_ns;
  const auto& y = fit.s_step;
  double t_ns = t_after / kNs;
  if (t_ns >= x.back()) return y.back();
  size_t i = std::upper_bound(x.begin(), x.end(), t_ns) - x.begin();
  double a = (t_ns - x[i - 1]) / (x[i] - x[i - 1]);
  return (1 - a) * y[i - 1] + a * y[i];
}

double supply_step_g(const CornerFit& fit, double dv, double t_s, double t) {
  if (dv == 0 || t < t_s) return 0;
  return dv / fit.vdd * supply_step_s(fit, t - t_s);
}

double supply_step_g_integral(const CornerFit& fit, double dv, double t_s, double a, double b) {
  if (dv == 0 || b <= t_s) return 0;
  if (fit.s_step.empty()) throw MeasureError("model: the fit holds no supply-step response");
  return dv / fit.vdd * (s_step_area(fit, b - t_s) - s_step_area(fit, a - t_s));
}

SupplyStepRun model_supply_step(const CornerFit& fit, double dv, int after) {
  const int n = 16, settle = 200;
  Codes codes = nearest_codes(fit, n / kRefSeconds);
  ModelOptions o;
  o.n = n;
  o.logic = true;
  o.preset_start = true;
  o.band = codes.band;
  o.trim = codes.trim;

  // Lock first, to place the step; the run is deterministic, so the second run is the same up to the step
  o.cycles = 4000;
  o.stop_after_lock = 0;
  ModelRun first = run_model(fit, o);
  if (first.lock_cycle < 0) throw MeasureError("model supply step: no lock within 4000 cycles");

  SupplyStepRun r;
  r.step_mv = dv * 1e3;
  r.step_cycle = first.lock_cycle + settle;
  o.stop_after_lock = -1;
  o.cycles = r.step_cycle + after;
  o.supply_step_v = dv;
  o.supply_step_cycle = r.step_cycle;
  ModelRun run = run_model(fit, o);
  if (static_cast<int>(run.cycles.size()) < o.cycles) throw MeasureError("model supply step: the run ended early");

  const int step = r.step_cycle;
  const auto& before = run.cycles[step - 1];
  if (!before.locked) throw MeasureError("model supply step: not locked before the step");
  for (int k = step; k < o.cycles; ++k) {
    const auto& c = run.cycles[k];
    int since = k - step;
    if (r.slip < 0 && c.ring_edges != n) r.slip = since;
    if (r.lol < 0 && c.lol) r.lol = since;
    if (r.retain < 0 && c.retain) r.retain = since;
    if (r.lol >= 0 && r.relock < 0 && c.locked && model_locked(run, k, std::min(k + 16, o.cycles), n)) r.relock = since;
    if (std::isfinite(c.phase_ps) && std::isfinite(before.phase_ps))
      r.phase_move_ps = std::max(r.phase_move_ps, std::fabs(c.phase_ps - before.phase_ps));
    r.trim_move = std::max(r.trim_move, std::abs(c.trim - before.trim));
  }
  r.phase_held = r.slip < 0 && model_locked(run, o.cycles - 16, o.cycles, n);
  r.held = r.phase_held && r.lol < 0;
  return r;
}

bool model_supply_steps(const CornerFit& fit, std::ostream& out) {
  const int after = 2000;
  bool ok = true;
  for (double dv : {20e-3, -20e-3}) {
    SupplyStepRun r = model_supply_step(fit, dv, after);
    std::string x = std::string("model_supply_") + (dv > 0 ? "p" : "m") + "20mv_";
    bool flagged = r.lol >= 0 && (r.slip < 0 || r.lol - r.slip <= 32) && r.retain >= 0 && r.relock >= 0;
    out << x << "held = " << (r.held ? 1 : 0) << "\n"
        << x << "phase_held = " << (r.phase_held ? 1 : 0) << "\n"
        << x << "step_cycle = " << r.step_cycle << "\n"
        << x << "slip_cycles = " << r.slip << "\n"
        << x << "lol_cycles = " << r.lol << "\n"
        << x << "lol_after_slip_cycles = " << (r.slip >= 0 && r.lol >= 0 ? r.lol - r.slip : -1) << "\n"
        << x << "retain_cycles = " << r.retain << "\n"
        << x << "relock_cycles = " << r.relock << "\n"
        << x << "phase_move_ps = " << r.phase_move_ps << "\n"
        << x << "trim_move_codes = " << r.trim_move << "\n";
    if (!r.held)
      out << "model supply step " << r.step_mv << " mV: lock " << (r.slip >= 0 ? "lost" : "not held") << ", LOL "
          << (r.lol < 0 ? "not raised" : "raised") << ", " << (r.relock < 0 ? "no relock" : "relocked")
          << " within " << after << " cycles\n";
    ok &= r.held || flagged;
  }
  out << "model_supply_step_ok = " << (ok ? 1 : 0) << "\n";
  return ok;
}

}  // namespace sealock
