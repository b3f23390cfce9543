// Waveform measurements
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace sealock {

const std::vector<double>& Waveforms::at(const std::string& name) const {
  auto it = columns.find(name);
  if (it == columns.end()) throw MeasureError("no waveform " + name);
  return it->second;
}

// wrdata writes a time and a value column for every vector
Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& names) {
  std::ifstream in(path);
  if (!in) throw MeasureError("cannot read " + path);
  Waveforms w;
  for (const auto& n : names) w.columns[n] = {};
  std::string line;
  size_t line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream fields(line);
    std::vector<double> values;
    std::string token;
    while (fields >> token) {
      char* end = nullptr;
      double v = std::strtod(token.c_str(), &end);
      if (end == token.c_str() || *end != '\0' || !std::isfinite(v))
        throw MeasureError(path + ":" + std::to_string(line_number) + ": unreadable field '" + token + "'");
      values.push_back(v);
    }
    if (values.size() != 2 * names.size())
      throw MeasureError(path + ":" + std::to_string(line_number) + ": expected " +
                         std::to_string(2 * names.size()) + " columns, found " + std::to_string(values.size()));
    if (!w.time.empty() && values[0] < w.time.back())
      throw MeasureError(path + ":" + std::to_string(line_number) + ": time goes backwards");
    w.time.push_back(values[0]);
    for (size_t i = 0; i < names.size(); ++i) w.columns[names[i]].push_back(values[2 * i + 1]);
  }
  if (w.time.size() < 2) throw MeasureError(path + ": no waveform data");
  return w;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v, double level, Edge edge) {
  if (time.size() != v.size()) throw MeasureError("time and value lengths differ");
  std::vector<double> out;
  for (size_t i = 1; i < v.size(); ++i) {
    double a = v[i - 1] - level, b = v[i] - level;
    bool hit = edge == Edge::rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!hit) continue;
    double t = time[i - 1] + (time[i] - time[i - 1]) * (a / (a - b));
    out.push_back(t);
  }
  return out;
}

double sample(const std::vector<double>& time, const std::vector<double>& v, double t) {
  if (time.empty() || t < time.front() || t > time.back()) throw MeasureError("sample time outside the run");
  auto it = std::lower_bound(time.begin(), time.end(), t);
  size_t i = static_cast<size_t>(it - time.begin());
  if (i == 0) return v[0];
  double f = (t - time[i - 1]) / (time[i] - time[i - 1]);
  return v[i - 1] + f * (v[i] - v[i - 1]);
}

double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling, double t0, double t1) {
  double high = 0, span = 0;
  int periods = 0;
  for (size_t i = 0; i + 1 < rising.size(); ++i) {
    double r = rising[i], next = rising[i + 1];
    if (r < t0 || next > t1) continue;
    auto f = std::upper_bound(falling.begin(), falling.end(), r);
    if (f == falling.end() || *f > next) throw MeasureError("clock has no falling edge inside a period");
    high += *f - r;
    span += next - r;
    ++periods;
  }
  if (periods < 2) throw MeasureError("too few clock periods for the duty cycle");
  return 100.0 * high / span;
}

double deterministic_jitter(const std::vector<double>& edges, const std::vector<double>& windows, double period) {
  if (windows.size() < 2) throw MeasureError("no reference window for the jitter");
  if (!(period > 0)) throw MeasureError("period must be positive");
  std::vector<double> used;
  for (double t : edges)
    if (t >= windows.front() && t < windows.back()) used.push_back(t);
  if (used.size() < 4) throw MeasureError("too few edges for the jitter");

  // Fit the grid phase to the mean residue of all edges
  double t0 = used.front();
  double sum = 0;
  for (double t : used) {
    double k = std::round((t - t0) / period);
    sum += t - (t0 + k * period);
  }
  double phase = t0 + sum / used.size();

  double worst = 0;
  int filled = 0;
  for (size_t w = 0; w + 1 < windows.size(); ++w) {
    double lo = 1e300, hi = -1e300;
    int n = 0;
    for (double t : used) {
      if (t < windows[w] || t >= windows[w + 1]) continue;
      double k = std::round((t - phase) / period);
      double tie = t - (phase + k * period);
      lo = std::min(lo, tie);
      hi = std::max(hi, tie);
      ++n;
    }
    if (n < 2) continue;
    ++filled;
    worst = std::max(worst, hi - lo);
  }
  if (filled == 0) throw MeasureError("no window holds two edges");
  return worst;
}

PhaseStats phase_error(const std::vector<double>& a, const std::vector<double>& b, const std::vector<double>& windows) {
  PhaseStats s;
  double sum = 0;
  for (size_t w = 0; w + 1 < windows.size(); ++w) {
    auto in_window = [&](const std::vector<double>& v) {
      auto it = std::lower_bound(v.begin(), v.end(), windows[w]);
      if (it == v.end() || *it >= windows[w + 1]) throw MeasureError("a window has no edge");
      return *it;
    };
    double d = in_window(b) - in_window(a);
    sum += d;
    s.max_abs = std::max(s.max_abs, std::fabs(d));
    ++s.count;
  }
  if (s.count == 0) throw MeasureError("no window for the phase error");
  s.mean = sum / s.count;
  return s;
}

bool locked(const PhaseStats& stats, const std::vector<int>& decisions, double tol, int cycles) {
  if (stats.count < cycles || static_cast<int>(decisions.size()) < cycles) return false;
  bool early = false, late = false;
  for (size_t i = decisions.size() - cycles; i < decisions.size(); ++i) {
    if (decisions[i] == 1) early = true;
    else if (decisions[i] == 0) late = true;
    else throw MeasureError("a decision is neither 0 nor 1");
  }
  return stats.max_abs <= tol && early && late;
}

}  // namespace sealock

namespace sealock {

LoopEdges loop_edges(const Waveforms& w, double vdd) {
  const double half = vdd / 2;
  LoopEdges e;
  e.ref_rise = crossings(w.time, w.at("ref"), half, Edge::rising);
  e.refb_rise = crossings(w.time, w.at("refb"), half, Edge::rising);
  e.div_rise = crossings(w.time, w.at("div"), half, Edge::rising);
  e.ring_fall = crossings(w.time, w.at("ninj"), half, Edge::falling);
  e.ckout_rise = crossings(w.time, w.at("ckout"), half, Edge::rising);
  e.ckout_fall = crossings(w.time, w.at("ckout"), half, Edge::falling);
  return e;
}

std::vector<double> edge_by_cycle(const std::vector<double>& edges, double first_rise, double period, int cycles,
                                  int from) {
  if (!(period > 0) || cycles < 1 || from < 0) throw MeasureError("edge by cycle: no period or no cycle");
  std::vector<double> out(cycles, std::nan(""));
  for (int k = from; k < cycles; ++k) {
    double from = first_rise + (k - 0.5) * period, to = from + period;
    auto it = std::lower_bound(edges.begin(), edges.end(), from);
    if (it == edges.end() || *it >= to) continue;
    if (it + 1 != edges.end() && *(it + 1) < to)
      throw MeasureError("two edges in REF cycle " + std::to_string(k) + " where one is expected");
    out[k] = *it;
  }
  return out;
}

SettledPhase settled_phase(const std::vector<double>& ref, const std::vector<double>& refb,
                           const std::vector<double>& div, const std::vector<int>& settled) {
  if (settled.empty()) throw MeasureError("no settled cycle for the phase error");
  SettledPhase s;
  double sum = 0, insertion = 0;
  for (int k : settled) {
    if (k < 0 || k >= static_cast<int>(refb.size()) || k >= static_cast<int>(div.size()) ||
        k >= static_cast<int>(ref.size()))
      throw MeasureError("settled cycle " + std::to_string(k) + " outside the run");
    if (!std::isfinite(ref[k]) || !std::isfinite(refb[k]) || !std::isfinite(div[k]))
      throw MeasureError("settled cycle " + std::to_string(k) + " misses REF, REFB or DIV");
    double d = div[k] - refb[k];
    sum += d;
    insertion += div[k] - ref[k];
    s.max_abs = std::max(s.max_abs, std::fabs(d));
    ++s.count;
  }
  s.mean = sum / s.count;
  s.insertion = insertion / s.count;
  return s;
}

std::vector<int> ring_count_misses(const std::vector<double>& ring, const std::vector<double>& refb, int from, int to,
                                   int n) {
  if (n < 1 || from < 0 || to > static_cast<int>(refb.size()) - 1 || from >= to)
    throw MeasureError("ring edge count: no REF period to check");
  std::vector<int> misses;
  for (int k = from; k < to; ++k) {
    if (!std::isfinite(refb[k]) || !std::isfinite(refb[k + 1]))
      throw MeasureError("ring edge count: REF cycle " + std::to_string(k) + " misses REFB");
    // Shift the window back half a ring period: the injected edge sits near REFB, never half a period off
    double shift = 0.5 * (refb[k + 1] - refb[k]) / n;
    double a = refb[k] - shift, b = refb[k + 1] - shift;
    auto count = std::lower_bound(ring.begin(), ring.end(), b) - std::lower_bound(ring.begin(), ring.end(), a);
    if (count != n) misses.push_back(k);
  }
  return misses;
}

bool loop_locked(const SettledPhase& phase, const std::vector<int>& decisions, const std::vector<int>& count_misses,
                 double tol) {
  if (phase.count == 0 || decisions.empty()) return false;
  bool early = false, late = false;
  for (int d : decisions) {
    if (d == 1) early = true;
    else if (d == 0) late = true;
    else throw MeasureError("a decision is neither 0 nor 1");
  }
  return phase.max_abs <= tol && early && late && count_misses.empty();
}

std::vector<std::pair<int, int>> cycle_spans(const std::vector<int>& cycles) {
  std::vector<std::pair<int, int>> spans;
  for (size_t i = 0; i < cycles.size(); ++i) {
    if (i > 0 && cycles[i] <= cycles[i - 1]) throw MeasureError("settled cycles out of order");
    if (spans.empty() || cycles[i] != spans.back().second) spans.push_back({cycles[i], cycles[i] + 1});
    else spans.back().second = cycles[i] + 1;
  }
  return spans;
}

SpanFigures span_figures(const LoopEdges& e, const std::vector<double>& refb, const std::vector<int>& settled,
                         double ref_period, double ckout_period, const std::vector<double>& time,
                         const std::vector<double>& supply_current, double vdd) {
  if (time.size() != supply_current.size()) throw MeasureError("supply current and time lengths differ");
  SpanFigures f;
  double high_time = 0, total_time = 0, energy = 0;
  auto spans = cycle_spans(settled);
  if (spans.empty()) throw MeasureError("no settled span");
  for (const auto& [first, last] : spans) {
    std::vector<double> windows;
    for (int k = first; k < last; ++k) {
      if (k >= static_cast<int>(refb.size()) || !std::isfinite(refb[k]))
        throw MeasureError("settled cycle " + std::to_string(k) + " misses REFB");
      windows.push_back(refb[k] - ref_period / 2);
    }
    windows.push_back(windows.back() + ref_period);
    f.dj = std::max(f.dj, deterministic_jitter(e.ckout_rise, windows, ckout_period));
    double t0 = windows.front(), t1 = windows.back();
    double duty = duty_percent(e.ckout_rise, e.ckout_fall, t0, t1);
    high_time += duty / 100 * (t1 - t0);
    total_time += t1 - t0;
    // The source's branch current is negative while it delivers power
    double span_energy = 0;
    for (size_t i = 1; i < time.size(); ++i) {
      if (time[i - 1] < t0 || time[i] > t1) continue;
      span_energy += -0.5 * (supply_current[i] + supply_current[i - 1]) * vdd * (time[i] - time[i - 1]);
    }
    if (span_energy == 0) throw MeasureError("no supply current in a settled span");
    energy += span_energy;
  }
  f.duty_pct = 100 * high_time / total_time;
  f.power_w = energy / total_time;
  return f;
}

double worse(double a, double b) {
  if (!std::isfinite(a) || !std::isfinite(b)) throw MeasureError("a figure to compare is not a number");
  return std::fabs(a) >= std::fabs(b) ? a : b;
}

}  // namespace sealock
