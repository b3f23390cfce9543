// sealock-bench loop_model: the model's part of the loop bench alone, against a recorded run of it.
//
// The loop bench (loop.cpp) spends about 10 CPU minutes on its transistor runs and a fraction of a second on the
// model. This command reads what a finished loop bench left in its run folder (--dir) and reruns only the model:
//   step_fit.txt      the model's step fit at the tuned code (read_fit; the bands other than the tuned one are NaN)
//   command.log       the bench's printed figures: tune_band and tune_trim, the code the steps ran from
//   loop/trace.txt    the transistor run's DIV minus REFB for each REF cycle
//   loop_ptc/tune.txt the injection run's waveforms, from which this build measures the curve and the paths
// The fit is rebuilt from those measurements by this build's measure_core_curve and step_fit, so a change to the step fit or the model is
// judged on the recorded transistor run; each figure the rebuilt fit changes is printed.
// It prints the same step figures as the bench (settle_err_pct, peak_err_pct and each step's own), then a trace
// of both runs a cycle a line, and how closely the model follows (trace_step_rms_ps: each cycle's phase from the
// first step on, against the cycle before its step, the model's less the run's, rms; trace_trim_cycles_off). Nothing in the folder is written.
#include "commands.hpp"
#include "loop_fit.hpp"

#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

namespace sealock {

namespace {

// The `name = value` lines of a bench's printed figures
std::map<std::string, double> printed_figures(const std::string& path) {
  std::map<std::string, double> figures;
  std::istringstream in(read_text(path));
  std::string line;
  while (std::getline(in, line)) {
    size_t at = line.find(" = ");
    if (at == std::string::npos) continue;
    std::istringstream value(line.substr(at + 3));
    double v = 0;
    if (value >> v) figures[line.substr(0, at)] = v;
  }
  return figures;
}

// The transistor trace: cycle, REF fall (ns), trim, EARLY, DIV minus REFB (ps; nan before DIV lands)
struct TraceRow {
  int trim = -1, early = -1;
  double phase_ps = std::nan("");
};

std::vector<TraceRow> read_trace(const std::string& path, int cycles) {
  std::vector<TraceRow> rows(cycles);
  std::vector<bool> seen(cycles, false);
  std::istringstream in(read_text(path));
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::istringstream fields(line);
    int k = -1;
    double ref_fall = 0;
    std::string phase;
    TraceRow row;
    if (!(fields >> k >> ref_fall >> row.trim >> row.early >> phase) || k < 0 || k >= cycles || seen[k])
      throw MeasureError("unparsed line " + std::to_string(number) + " of " + path);
    row.phase_ps = phase == "nan" ? std::nan("") : std::stod(phase);
    rows[k] = row;
    seen[k] = true;
  }
  for (int k = 0; k < cycles; ++k)
    if (!seen[k]) throw MeasureError(path + " has no line for cycle " + std::to_string(k));
  return rows;
}

}  // namespace

int run_loop_model(const Setup& s) {
  const StepPlan plan;
  CornerFit recorded = read_fit(s.dir + "/step_fit.txt", true);
  if (recorded.corner != s.corner)
    throw MeasureError("the step fit is for corner " + recorded.corner + ", not " + s.corner);
  auto printed = printed_figures(s.dir + "/command.log");
  for (const char* key : {"tune_band", "tune_trim"})
    if (!printed.count(key)) throw MeasureError(std::string("no ") + key + " in " + s.dir + "/command.log");
  TunePoint tp;
  tp.band = static_cast<int>(printed["tune_band"]);
  tp.trim = static_cast<int>(printed["tune_trim"]);

  // The fit as this build's step_fit makes it from the recorded measurements: the code's frequency and the trim's
  // step from the tuned band's line, the curve and the paths as measured
  tp.f = fit_frequency(recorded, tp.band, tp.trim);
  const auto& line = recorded.f_ghz.at(tp.band);
  double lsb_log = std::log(line.back() / line.front()) / (CornerFit::kTrimPoints.back() - CornerFit::kTrimPoints.front());
  // The injector's curve and the paths: measured again by this build from the recorded injection run's waveforms
  CoreCurve curve = measure_core_curve(read_core_edges(s.dir + "/loop_ptc", recorded.vdd), kCurveFreeFrom);
  CornerFit fit = step_fit(recorded.corner, recorded.vdd, tp, lsb_log, curve, recorded.sampler_balance_ps * 1e-12);
  FitFigures was = fit_figures(recorded), now = fit_figures(fit);
  for (const auto& [key, value] : now) {
    double before = was.count(key) ? was[key] : std::nan("");
    bool same = (std::isnan(value) && std::isnan(before)) || std::fabs(value - before) <= 1e-6 * std::fabs(before);
    if (!same) std::cout << "fit rebuilt: " << key << " " << before << " recorded, " << value << " now\n";
  }
  auto trace = read_trace(s.dir + "/loop/trace.txt", plan.cycles);
  std::vector<double> transistor_ps;
  for (const auto& row : trace) transistor_ps.push_back(row.phase_ps);
  std::cout << "replay of " << s.dir << ": band " << tp.band << " trim " << tp.trim << "\n";

  // As the bench: a comparison that cannot be made prints its reason and leaves the two figures unprinted; the
  // command then fails, after the trace
  StepResponse model;
  bool compared = true;
  try {
    StepComparison both = compare_steps_with_model(fit, tp, transistor_ps, plan.up, plan.back, plan.step * 1e12,
                                                   std::cout, kNsel, &model);
    std::cout << "settle_err_signed_pct = " << both.settle_err_pct << "\n"
              << "peak_err_signed_pct = " << both.peak_err_pct << "\n"
              << "settle_err_pct = " << std::fabs(both.settle_err_pct) << "\n"
              << "peak_err_pct = " << std::fabs(both.peak_err_pct) << "\n";
  } catch (const MeasureError& e) {
    std::cout << "step comparison not made: " << e.what() << "\n";
    compared = false;
  }
  if (model.cycles.size() < static_cast<size_t>(plan.cycles)) throw MeasureError("the model's run is short");

  // Both runs a cycle a line: the transistor's trim, EARLY and DIV minus REFB; the model's trim, EARLY, DIV minus
  // strobe, and the theta and correction of its injection
  std::cout << "# cycle | transistor: trim EARLY phase_ps | model: trim EARLY phase_ps theta_ps correction_ps\n"
            << std::fixed << std::setprecision(3);
  for (int k = 0; k < plan.cycles; ++k) {
    const CycleRecord& c = model.cycles.at(k);
    std::cout << "trace " << k << " | " << trace[k].trim << " " << trace[k].early << " " << trace[k].phase_ps << " | "
              << c.trim << " " << c.early << " " << c.phase_ps << " " << c.theta_ps << " " << c.correction_ps << "\n";
  }
  // How closely the model follows the run, cycle by cycle after each step: each phase against the cycle before
  // its step, the model's less the transistor run's (rms), and the cycles whose trim differs
  double square = 0;
  int counted = 0, trims_off = 0;
  for (int k = plan.up; k < plan.cycles; ++k) {
    int before = (k < plan.back ? plan.up : plan.back) - 1;
    double m = model.cycles.at(k).phase_ps - model.cycles.at(before).phase_ps;
    double t = trace[k].phase_ps - trace[before].phase_ps;
    if (!std::isfinite(m) || !std::isfinite(t)) throw MeasureError("a cycle after a step has no phase");
    square += (m - t) * (m - t);
    ++counted;
    trims_off += model.cycles.at(k).trim != trace[k].trim;
  }
  std::cout << std::defaultfloat << "trace_step_rms_ps = " << std::sqrt(square / counted) << "\n"
            << "trace_trim_cycles_off = " << trims_off << "\n"
            << "trace_cycles = " << counted << "\n";
  if (!compared) throw MeasureError("the step comparison was not made");
  return 0;
}

}  // namespace sealock
