// The loop bench's step fit and the model's step against the transistor run's.
//
// The full corner fit (the blocks bench's chain, divider and alignment parts) costs about 5 CPU minutes, more
// than the loop bench's 12-minute budget leaves. The step needs far less: the model runs the tuned code with
// sl_ctrl on the resume path, so it reads one band of the tuning table near one trim, the injector's transfer
// curve over the thetas the steps visit (0 to about +20 ps and 0 to about -20 ps), and the paths that place
// the injection, DIV and the strobe in the cycle. The bench's fit holds exactly these (step_fit):
//   f at the tuned band: the whole core's free-running frequency at the tuned code (tune_near_chain's last
//     run) and its step a code in ln f, from its last two runs at different trims where it made two, else the
//     tuning table's mid-band step (0.034%); the five table points lie on that line. Other bands are NaN.
//   the transfer curve, its zero, and the paths REFB to strobe, CKDIV to DIV and CKDIV to NINJ: one more run
//     of the whole core at the tuned code with injection on (loop_tune.sp, at the tuning runs' time step),
//     twelve REF edges placed three ring periods apart at thetas from -46 to +46 ps against the tuning run's
//     free edges (core_curve), at least 10 ps beyond either 20 ps step;
//   the sampler's balance: a pilot decision and one ramp of DIV against the strobe, as the blocks bench's
//     alignment part runs it (blk_align_sampler.sp), in 0.8 ps steps where that part takes 0.4.
// Left at 0, with the reason: S (no ripple in the step run), the trim kick (the blocks bench measures it, at
// most 2 ps by the trim DAC's budget; the step moves the trim by a code or two at most), the ring's restart
// delay (the aligned start places the ring's first edge on the injection whatever it is) and the noise terms
// (the step runs without noise, as the transistor run has none).
#include "loop_fit.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <sstream>

namespace sealock {

namespace {

double mean(const std::vector<double>& v) {
  if (v.empty()) throw MeasureError("step fit: nothing to average");
  double sum = 0;
  for (double x : v) sum += x;
  return sum / v.size();
}

// Index of the first edge at or after t, or size when there is none
size_t first_at(const std::vector<double>& edges, double t) {
  return static_cast<size_t>(std::lower_bound(edges.begin(), edges.end(), t) - edges.begin());
}

}  // namespace

CoreCurve measure_core_curve(const CoreEdges& e, double free_from) {
  if (e.refb_rise.empty()) throw MeasureError("step fit: no REFB edge in the injection run");
  CoreCurve c;

  // Free-running period and CKDIV's lead before the first injection
  std::vector<double> free;
  for (double t : e.ninj_fall)
    if (t >= free_from && t < e.refb_rise.front() - 0.3e-9) free.push_back(t);
  if (free.size() < 5) throw MeasureError("step fit: too few free-running NINJ edges before the first injection");
  c.period = (free.back() - free.front()) / (free.size() - 1);
  std::vector<double> lead;
  for (double t : free) lead.push_back(t - last_edge(e.ckdiv_rise, t, t - c.period));
  c.ckdiv_lead = mean(lead);

  // Each injection: the instant (the replica's fall), the free edge it meets, and the edge two periods on
  std::vector<CurvePoint> by_instant;  // replica instant minus the free edge, correction
  std::vector<double> x, replica_delay, strobe_delay, ckdiv_move;
  double last_measured = -1;
  for (double r : e.refb_rise) {
    // the replica falls with REFB's rise, 3 ps after it at tt and a fraction of a ps before it at ss_cold
    double instant = next_edge(e.replica_fall, r - 0.1e-9, r + 0.3e-9);
    size_t after = first_at(e.ninj_fall, instant - c.period / 4);
    if (after < 1 || after + 2 >= e.ninj_fall.size()) throw MeasureError("step fit: no NINJ edges about an injection");
    double previous = e.ninj_fall[after - 1];
    // the edge two periods after an injection is taken as free, so the next may extrapolate from it
    if (previous < last_measured - c.period / 4)
      throw MeasureError("step fit: an injection's free edge falls within the one before's");
    double free_edge = previous + c.period;
    if (std::fabs(e.ninj_fall[after] - free_edge) > c.period / 4)
      throw MeasureError("step fit: the ring lost or gained an edge before an injection");
    double later = e.ninj_fall[after + 2];
    double correction = later - (free_edge + 2 * c.period);
    if (std::fabs(later - e.ninj_fall[after] - 2 * c.period) > c.period / 4)
      throw MeasureError("step fit: the ring lost or gained an edge after an injection");
    by_instant.push_back({instant - free_edge, correction});
    // The CKDIV rise after the injected fall, against the free ring's: free edge, then a period less the lead
    double ckdiv = next_edge(e.ckdiv_rise, e.ninj_fall[after], e.ninj_fall[after] + c.period);
    ckdiv_move.push_back(ckdiv - (free_edge + c.period - c.ckdiv_lead));
    x.push_back(r - free_edge);
    replica_delay.push_back(instant - r);
    strobe_delay.push_back(next_edge(e.strobe_rise, r, r + 0.3e-9) - r);
    last_measured = later;
  }
  std::vector<CurvePoint> sorted_instant = by_instant;
  std::sort(sorted_instant.begin(), sorted_instant.end(),
            [](const CurvePoint& a, const CurvePoint& b) { return a.theta < b.theta; });
  // The zero in replica-instant terms, then in REFB terms: REFB to the instant that is not pulled
  double u0 = curve_zero(sorted_instant);
  c.ptc_zero = mean(replica_delay) - u0;
  for (size_t i = 0; i < x.size(); ++i) {
    c.curve.push_back({x[i] + c.ptc_zero, by_instant[i].correction});
    c.ckdiv_curve.push_back({x[i] + c.ptc_zero, ckdiv_move[i]});
  }
  auto by_theta = [](const CurvePoint& a, const CurvePoint& b) { return a.theta < b.theta; };
  std::sort(c.curve.begin(), c.curve.end(), by_theta);
  std::sort(c.ckdiv_curve.begin(), c.ckdiv_curve.end(), by_theta);
  for (size_t i = 1; i < c.curve.size(); ++i)
    if (c.curve[i].theta - c.curve[i - 1].theta < 0.2e-12) throw MeasureError("step fit: two injections met the same theta");
  // beta, reported only: the slope within 5.5 ps of the zero as the blocks bench takes it; where fewer than two
  // points met that window (the zero lies some ps off tt's at the corner), the line through the nearest point
  // on each side of the zero
  int inside = 0;
  for (const auto& q : c.curve) inside += std::fabs(q.theta) <= 5.5e-12;
  c.beta_span = 5.5e-12;
  if (inside >= 2) {
    c.beta = curve_slope(c.curve, 0, 5.5e-12);
  } else {
    auto above = std::find_if(c.curve.begin(), c.curve.end(), [](const CurvePoint& q) { return q.theta > 0; });
    if (above == c.curve.begin() || above == c.curve.end()) throw MeasureError("step fit: no curve point on one side of the zero");
    const auto &a = *(above - 1), &b = *above;
    c.beta = (b.correction - a.correction) / (b.theta - a.theta);
    c.beta_span = std::max(-a.theta, b.theta);
  }
  c.strobe_delay = mean(strobe_delay);

  // DIV's delay from its launching CKDIV edge
  std::vector<double> div;
  for (double d : e.div_rise)
    if (d > free_from) div.push_back(d - last_edge(e.ckdiv_rise, d, d - c.period));
  if (div.empty()) throw MeasureError("step fit: DIV never rises in the injection run");
  c.div_delay = mean(div);
  return c;
}

CornerFit step_fit(const std::string& corner, double vdd, const TunePoint& tp, double lsb_log, const CoreCurve& c,
                   double sampler_balance) {
  if (!(lsb_log > 0) || !(tp.f > 0)) throw MeasureError("step fit: no frequency or trim step at the code");
  if (tp.band < 0 || tp.band > 15 || tp.trim < 0 || tp.trim > 255) throw MeasureError("step fit: code out of range");
  if (c.curve.size() < 4) throw MeasureError("step fit: too few points on the transfer curve");
  CornerFit fit;
  fit.corner = corner;
  fit.vdd = vdd;
  const double nan = std::numeric_limits<double>::quiet_NaN();
  fit.f_ghz.assign(16, std::vector<double>(CornerFit::kTrimPoints.size(), nan));
  for (size_t i = 0; i < CornerFit::kTrimPoints.size(); ++i)
    fit.f_ghz[tp.band][i] = tp.f * 1e-9 * std::exp(lsb_log * (CornerFit::kTrimPoints[i] - tp.trim));
  fit.s_vdd = 0;
  for (const auto& p : c.curve) {
    fit.ptc_theta_ps.push_back(p.theta * 1e12);
    fit.ptc_corr_ps.push_back(p.correction * 1e12);
  }
  fit.beta = c.beta;
  fit.ptc_zero_ps = c.ptc_zero * 1e12;
  fit.strobe_delay_ps = c.strobe_delay * 1e12;
  fit.sampler_balance_ps = sampler_balance * 1e12;
  fit.div_delay_ps = c.div_delay * 1e12;
  fit.ckdiv_lead_ps = c.ckdiv_lead * 1e12;
  fit.trim_kick_ps = 0;
  return fit;
}

StepComparison compare_with_model(const CornerFit& fit, const TunePoint& tp, const std::vector<double>& transistor_ps,
                                  int from, int to, int step_cycle, double step_ps, const std::string& suffix,
                                  std::ostream& out) {
  if (from < 0 || to > static_cast<int>(transistor_ps.size()) || step_cycle <= from || step_cycle >= to)
    throw MeasureError("step comparison: the step lies outside its stretch of the run");
  std::vector<double> stretch(transistor_ps.begin() + from, transistor_ps.begin() + to);
  DecayFit transistor = fit_decay(stretch, step_cycle - from);
  out << "transistor_step_tau_cycles" << suffix << " = " << transistor.tau_cycles << "\n"
      << "transistor_step_peak_ps" << suffix << " = " << transistor.peak_ps << "\n";
  StepSetup setup;
  setup.band = tp.band;
  setup.trim = tp.trim;
  setup.n = kNsel;
  setup.step_ps = step_ps;
  setup.step_cycle = step_cycle - from;
  setup.cycles = to - from;
  setup.logic = true;
  setup.aligned_start = true;
  setup.suffix = suffix;
  StepResponse model = model_step_response(fit, setup, out);
  // compare_step prints names of its own: give them the suffix
  std::ostringstream comparison;
  StepComparison c = compare_step(model.decay, transistor, comparison);
  std::istringstream lines(comparison.str());
  std::string line;
  while (std::getline(lines, line)) {
    size_t at = line.find(" = ");
    out << (at == std::string::npos ? line : line.substr(0, at) + suffix + line.substr(at)) << "\n";
  }
  return c;
}

StepComparison compare_with_model(const CornerFit& fit, const TunePoint& tp, const std::vector<double>& transistor_ps,
                                  int step_cycle, double step_ps, std::ostream& out) {
  return compare_with_model(fit, tp, transistor_ps, 0, static_cast<int>(transistor_ps.size()), step_cycle, step_ps, "",
                            out);
}

StepComparison compare_steps_with_model(const CornerFit& fit, const TunePoint& tp,
                                        const std::vector<double>& transistor_ps, int up, int back, double step_ps,
                                        std::ostream& out, int nsel, StepResponse* model_run) {
  int cycles = static_cast<int>(transistor_ps.size());
  if (up <= 0 || back <= up || back >= cycles) throw MeasureError("step comparison: steps outside the run");

  // Run the model through the same schedule
  StepSetup setup;
  setup.band = tp.band;
  setup.trim = tp.trim;
  setup.n = nsel;
  setup.step_ps = step_ps;
  setup.step_cycle = up;
  setup.second_step_ps = -step_ps;
  setup.second_step_cycle = back;
  setup.cycles = cycles;
  setup.logic = true;
  setup.aligned_start = true;
  setup.fit = false;  // each step is fitted below, over its own cycles
  std::ostringstream model_log;
  StepResponse model = model_step_response(fit, setup, model_log);
  if (static_cast<int>(model.phase_ps.size()) < cycles) throw MeasureError("step comparison: the model run is short");
  if (model_run) *model_run = model;

  // Fit each step over the same cycles in both runs
  std::ostringstream suffix_up, suffix_back;
  suffix_up << "_p" << std::lround(std::fabs(step_ps));
  suffix_back << "_m" << std::lround(std::fabs(step_ps));
  struct Span {
    int step, end;
    std::string suffix;
  };
  StepComparison worst;
  bool first = true;
  for (const Span& span : {Span{up, back, suffix_up.str()}, Span{back, cycles, suffix_back.str()}}) {
    const std::string& x = span.suffix;
    for (int k = span.step; k < span.end; ++k)
      out << "model_step_phase_ps_k" << k << x << " = " << model.phase_ps[k] << "\n";
    auto fitted = [&](const std::vector<double>& series, const std::string& run) {
      try {
        return fit_decay(series, span.step, span.end == cycles ? -1 : span.end);
      } catch (const MeasureError& e) {
        throw MeasureError("the " + run + " run's step" + x + ": " + e.what());
      }
    };
    DecayFit transistor = fitted(transistor_ps, "transistor");
    DecayFit modelled = fitted(model.phase_ps, "model");
    out << "transistor_step_tau_cycles" << x << " = " << transistor.tau_cycles << "\n"
        << "transistor_step_peak_ps" << x << " = " << transistor.peak_ps << "\n"
        << "model_step_tau_cycles" << x << " = " << modelled.tau_cycles << "\n"
        << "model_step_peak_ps" << x << " = " << modelled.peak_ps << "\n";
    std::ostringstream comparison;
    StepComparison c = compare_step(modelled, transistor, comparison);
    std::istringstream lines(comparison.str());
    std::string line;
    while (std::getline(lines, line)) {
      size_t at = line.find(" = ");
      out << (at == std::string::npos ? line : line.substr(0, at) + x + line.substr(at)) << "\n";
    }
    worst.settle_err_pct = first ? c.settle_err_pct : worse(worst.settle_err_pct, c.settle_err_pct);
    worst.peak_err_pct = first ? c.peak_err_pct : worse(worst.peak_err_pct, c.peak_err_pct);
    first = false;
  }
  return worst;
}

CoreCurve core_curve(const Setup& s, const std::string& cells, const TunePoint& tp, int nsel) {
  double vdd = header_vdd(read_text(s.header));
  double half = vdd / 2;

  // The tuning run at this code: its free NINJ edges, and REF's source to the replica's fall
  std::string tuned = tune_folder(s, tp.band, tp.trim);
  Waveforms t = read_wrdata(tuned + "/tune.txt", {"ninj", "ckdiv", "ref", "refb", "strobe", "div", "replica"});
  std::istringstream source_text(read_text(tuned + "/ref_source.txt"));
  double source = 0;
  if (!(source_text >> source)) throw MeasureError("step fit: no REF source time in " + tuned);
  auto falls = crossings(t.time, t.at("ninj"), half, Edge::falling);
  double source_to_replica = next_edge(crossings(t.time, t.at("replica"), half, Edge::falling), source, source + 0.3e-9) -
                             (source + 7.5e-12);
  std::vector<double> settled;
  for (double f : falls)
    if (f > 1.2e-9 && f < source) settled.push_back(f);
  if (settled.size() < 10) throw MeasureError("step fit: too few free edges in the tuning run");
  double period = (settled.back() - settled.front()) / (settled.size() - 1);

  // Twelve injections three periods apart from the tenth free edge on (the free periods before the first give
  // the period), placed for thetas about the curve's zero as tt puts it, 13 ps before the replica's fall
  // (measured on this run at tt; at ss_cold it sits 19 ps before); each moves the later edges by the correction
  // tt's curve gives, about 0.6 theta early and 0.65 late of the zero and no more than 15 ps late. Where the zero
  // and the curve sit at the corner only moves the thetas met, which are measured: -46 to +46 ps covers both
  // 20 ps steps and 10 ps beyond them with room for a zero well off tt's, reaches the model's full fit's
  // +-40 ps at tt, and keeps two points within 5.5 ps of the zero. The outer points come last, the early side's before the late side's, so the placing's
  // error where the late side saturates reaches only the last point (placing them alternately, as first done,
  // met -25 to +39 ps at tt).
  const std::vector<double> thetas = {2e-12,   -3e-12,  8e-12,   -8e-12,  14e-12, -14e-12,
                                      20e-12, -20e-12, -28e-12, -46e-12, 28e-12, 46e-12};
  const double zero_from_replica = -13e-12;
  const int first = 10, spacing = 3;
  std::vector<double> rises;
  double shift = 0, free_edge = 0;
  for (size_t j = 0; j < thetas.size(); ++j) {
    size_t i = first + spacing * j;
    free_edge = i < falls.size() ? falls[i] : falls.back() + (i + 1 - falls.size()) * period;
    rises.push_back(free_edge + shift + thetas[j] + zero_from_replica - source_to_replica);
    shift += thetas[j] > 0 ? std::min(0.6 * thetas[j], 15e-12) : 0.65 * thetas[j];
  }
  double tstop = free_edge + shift + 3.5 * period;

  std::string folder = s.dir + "/loop_ptc";
  std::ostringstream p;
  p << ".param band=" << tp.band << " trim=" << tp.trim << " nsel=" << nsel << "\n"
    << ".param tstop=" << tstop << " tmax=" << 1.0 / (100.0 * 6e9) << "\n";  // the tuning runs' step
  prepare_folder(s, folder, cells, p.str());
  write_text(folder + "/stimulus.sp", "* injection on, REF edges placed against the free edges\nXinj inj_en pin level={vdd}\n" +
                                          ref_stimulus(rises, 0.35e-9, vdd));
  auto r = run_ngspice(folder, s.root + "/benches/loop_tune.sp");
  if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the injection run ended before its stop time");
  CoreEdges e = read_core_edges(folder, vdd);
  if (e.refb_rise.size() != thetas.size()) throw MeasureError("the injection run shows the wrong number of REFB edges");
  CoreCurve c = measure_core_curve(e, kCurveFreeFrom);
  for (size_t i = 0; i < c.curve.size(); ++i)
    std::cout << "step_fit_ptc_theta_ps_" << i << " = " << c.curve[i].theta * 1e12 << "\n"
              << "step_fit_ptc_corr_ps_" << i << " = " << c.curve[i].correction * 1e12 << "\n"
              << "step_fit_ptc_ckdiv_ps_" << i << " = " << c.ckdiv_curve[i].correction * 1e12 << "\n";
  std::cout << "step_fit_beta = " << c.beta << "\n"
            << "step_fit_beta_span_ps = " << c.beta_span * 1e12 << "\n"
            << "step_fit_ptc_zero_ps = " << c.ptc_zero * 1e12 << "\n"
            << "step_fit_strobe_delay_ps = " << c.strobe_delay * 1e12 << "\n"
            << "step_fit_div_delay_ps = " << c.div_delay * 1e12 << "\n"
            << "step_fit_ckdiv_lead_ps = " << c.ckdiv_lead * 1e12 << "\n"
            << "step_fit_period_ps = " << c.period * 1e12 << "\n"
            << "step_fit_tuning_period_ps = " << period * 1e12 << "\n";
  return c;
}

CoreEdges read_core_edges(const std::string& folder, double vdd) {
  double half = vdd / 2;
  Waveforms w = read_wrdata(folder + "/tune.txt", {"ninj", "ckdiv", "ref", "refb", "strobe", "div", "replica"});
  CoreEdges e;
  e.ninj_fall = crossings(w.time, w.at("ninj"), half, Edge::falling);
  e.ckdiv_rise = crossings(w.time, w.at("ckdiv"), half, Edge::rising);
  e.refb_rise = crossings(w.time, w.at("refb"), half, Edge::rising);
  e.strobe_rise = crossings(w.time, w.at("strobe"), half, Edge::rising);
  e.div_rise = crossings(w.time, w.at("div"), half, Edge::rising);
  e.replica_fall = crossings(w.time, w.at("replica"), half, Edge::falling);
  return e;
}

// As the blocks bench's alignment part runs it (part_align.cpp, sampler_ramp), which keeps it private
double sampler_balance(const Setup& s, const std::string& cells) {
  double vdd = header_vdd(read_text(s.header));
  // steps of 0.8 ps, half the blocks bench's resolution, for half its decisions
  const double period = 250e-12, tstart = 0.4e-9, step = 0.8e-12, span = 3.2e-12, edge = 15e-12;
  auto run = [&](const std::string& name, const std::vector<double>& offsets) {
    std::string folder = s.dir + "/loop_" + name;
    std::ostringstream p;
    p.precision(12);
    double tstop = tstart + (offsets.size() + 0.6) * period;
    p << ".param period=" << period << " tstart=" << tstart << " tstop=" << tstop << "\n";
    prepare_folder(s, folder, cells, p.str());
    // clock_source: one falling edge a decision (inverted pulses), each moved by its offset
    std::ostringstream w;
    w.precision(12);
    w << "vclock_source clock_source 0 pwl(0 " << vdd;
    for (size_t k = 0; k < offsets.size(); ++k) {
      double t = tstart + k * period - offsets[k];
      w << "\n+ " << t << " " << vdd << " " << t + edge << " 0 " << t + period / 2 << " 0 " << t + period / 2 + edge << " "
        << vdd;
    }
    w << "\n+ 1 " << vdd << ")\n";
    write_text(folder + "/clock.sp", w.str());
    auto r = run_ngspice(folder, s.root + "/benches/blk_align_sampler.sp");
    if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
      throw MeasureError("the sampler run " + name + " ended before its stop time");
    Waveforms wave = read_wrdata(folder + "/sampler.txt", {"strobe", "div", "early"});
    auto strobe = crossings(wave.time, wave.at("strobe"), vdd / 2, Edge::rising);
    auto div = crossings(wave.time, wave.at("div"), vdd / 2, Edge::rising);
    auto all = read_decisions(strobe, div, wave.time, wave.at("early"), vdd / 2, period / 2);
    if (all.size() != offsets.size()) throw MeasureError("the sampler run " + name + " lost a decision");
    // The first decision follows the supply's ramp: drop it
    return std::vector<Decision>(all.begin() + 1, all.end());
  };
  auto pilot = run("sampler_pilot", {0, 0, 0});
  double base = pilot.at(0).offset;
  std::vector<double> offsets = {0};
  for (double o = -span; o <= span + 1e-15; o += step) offsets.push_back(o - base);
  for (double o = span - step; o >= -span - 1e-15; o -= step) offsets.push_back(o - base);
  Balance b = ramp_balance(run("sampler_ramp", offsets));
  std::cout << "step_fit_sampler_balance_ps = " << b.balance * 1e12 << "\n";
  return b.balance;
}

}  // namespace sealock
