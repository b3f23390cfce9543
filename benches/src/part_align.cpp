// Alignment of the sampler, the injector and the divider's paths
#include "part_align.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace sealock {

// Measurements

std::vector<Decision> read_decisions(const std::vector<double>& strobe, const std::vector<double>& div,
                                     const std::vector<double>& time, const std::vector<double>& early,
                                     double level, double read_delay) {
  if (div.empty()) throw MeasureError("no DIV edge for the sampler's decisions");
  std::vector<Decision> out;
  for (double t : strobe) {
    if (t + read_delay > time.back()) break;
    auto nearest = std::min_element(div.begin(), div.end(),
                                     [t](double a, double b) { return std::fabs(a - t) < std::fabs(b - t); });
    Decision d;
    d.offset = *nearest - t;
    d.early = sample(time, early, t + read_delay) > level ? 1 : 0;
    out.push_back(d);
  }
  return out;
}

Balance ramp_balance(const std::vector<Decision>& ramp) {
  if (ramp.size() < 4) throw MeasureError("too few decisions in the sampler's ramp");
  // Find the ramp's far end: the largest offset splits it into its two legs
  size_t turn = 0;
  for (size_t i = 1; i < ramp.size(); ++i)
    if (ramp[i].offset > ramp[turn].offset) turn = i;
  auto leg_flip = [&](size_t from, size_t to, bool rising) {
    int flips = 0;
    double at = 0;
    for (size_t i = from + 1; i <= to; ++i) {
      double step = ramp[i].offset - ramp[i - 1].offset;
      if ((step > 0) != rising) throw MeasureError("the sampler's ramp is not monotonic in each leg");
      if (ramp[i].early != ramp[i - 1].early) {
        // DIV rose first at the smaller offset, so EARLY must fall as the offset grows
        bool right_way = rising ? ramp[i - 1].early == 1 : ramp[i - 1].early == 0;
        if (!right_way) throw MeasureError("EARLY turns the wrong way in the sampler's ramp");
        at = 0.5 * (ramp[i].offset + ramp[i - 1].offset);
        ++flips;
      }
    }
    if (flips != 1) throw MeasureError("EARLY turns " + std::to_string(flips) + " times in one leg of the ramp");
    return at;
  };
  if (turn == 0 || turn == ramp.size() - 1) throw MeasureError("the sampler's ramp does not run both ways");
  double up = leg_flip(0, turn, true), down = leg_flip(turn, ramp.size() - 1, false);
  return {0.5 * (up + down), up - down};
}

double curve_value(const std::vector<CurvePoint>& curve, double theta) {
  if (curve.size() < 2) throw MeasureError("a transfer curve needs two points");
  for (size_t i = 1; i < curve.size(); ++i)
    if (curve[i].theta <= curve[i - 1].theta) throw MeasureError("transfer curve not ascending in theta");
  if (theta < curve.front().theta || theta > curve.back().theta)
    throw MeasureError("theta outside the measured transfer curve");
  for (size_t i = 1; i < curve.size(); ++i)
    if (theta <= curve[i].theta) {
      const auto &a = curve[i - 1], &b = curve[i];
      return a.correction + (b.correction - a.correction) * (theta - a.theta) / (b.theta - a.theta);
    }
  return curve.back().correction;
}

double curve_zero(const std::vector<CurvePoint>& curve) {
  curve_value(curve, curve.front().theta);
  double best = NAN;
  for (size_t i = 1; i < curve.size(); ++i) {
    const auto &a = curve[i - 1], &b = curve[i];
    double z;
    if (a.correction == 0) z = a.theta;
    else if ((a.correction < 0) != (b.correction < 0) || b.correction == 0)
      z = a.theta - a.correction * (b.theta - a.theta) / (b.correction - a.correction);
    else continue;
    if (std::isnan(best) || std::fabs(z) < std::fabs(best)) best = z;
  }
  if (std::isnan(best)) throw MeasureError("the transfer curve never crosses zero");
  return best;
}

double curve_slope(const std::vector<CurvePoint>& curve, double x, double half_width) {
  double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (const auto& p : curve) {
    if (std::fabs(p.theta - x) > half_width) continue;
    n += 1;
    sx += p.theta;
    sy += p.correction;
    sxx += p.theta * p.theta;
    sxy += p.theta * p.correction;
  }
  if (n < 2) throw MeasureError("too few transfer-curve points for a slope");
  double det = n * sxx - sx * sx;
  if (det <= 0) throw MeasureError("transfer-curve points coincide in theta");
  return (n * sxy - sx * sy) / det;
}

double next_edge(const std::vector<double>& edges, double t, double limit) {
  auto it = std::lower_bound(edges.begin(), edges.end(), t);
  if (it == edges.end() || *it > limit) throw MeasureError("an expected edge is missing");
  return *it;
}

double last_edge(const std::vector<double>& edges, double t, double floor) {
  auto it = std::lower_bound(edges.begin(), edges.end(), t);
  if (it == edges.begin() || *(it - 1) < floor) throw MeasureError("an expected edge is missing");
  return *(it - 1);
}

namespace {

constexpr double kRelease = 0.4e-9;  // the ring and divider leave reset
constexpr double kSourceEdge = 15e-12;

// REF's source: low, a rising edge at each time, high for the given time
std::string pulse_train(const std::string& name, const std::vector<double>& rises, double high, double vdd,
                        bool inverted) {
  double lo = inverted ? vdd : 0, hi = inverted ? 0 : vdd;
  std::ostringstream w;
  w.precision(12);
  w << "v" << name << " " << name << " 0 pwl(0 " << lo;
  for (double t : rises)
    w << "\n+ " << t << " " << lo << " " << t + kSourceEdge << " " << hi << " " << t + high << " " << hi << " "
      << t + high + kSourceEdge << " " << lo;
  w << "\n+ 1 " << lo << ")\n";
  return w.str();
}

struct Ring {
  Waveforms w;
  std::vector<double> ninj_fall, n2_rise, ref_rise, refb_rise, replica_fall, div_rise, strobe_rise;
};

struct RingPlan {
  std::string name;
  double itrim = 100e-6, tstop = 0;
  int nsel = 0;  // 0: divider loads only
  std::vector<double> ref_rises;
};

Ring ring_run(const Setup& s, const std::string& cells, double vdd, const RingPlan& plan) {
  std::string folder = s.dir + "/align_" + plan.name;
  std::ostringstream p;
  p.precision(12);
  p << ".param itrim=" << plan.itrim << " tstop=" << plan.tstop << " tmax=1p\n"
    << ".param with_divider=" << (plan.nsel ? 1 : 0);
  for (int b = 0; b < 5; ++b) p << " nbit" << b << "=" << ((plan.nsel >> b) & 1);
  p << "\n";
  prepare_folder(s, folder, cells, p.str());
  double high = 2e-9;
  for (size_t i = 1; i < plan.ref_rises.size(); ++i)
    high = std::min(high, 0.5 * (plan.ref_rises[i] - plan.ref_rises[i - 1]));
  write_text(folder + "/ref.sp", pulse_train("ref_source", plan.ref_rises, high, vdd, false));
  // The divider's internal nets held at 0 V for the operating point, as in the loop bench
  std::string preset;
  if (plan.nsel) {
    std::istringstream lines(dynamic_preset(cells));
    std::string line;
    const std::string from = "xcore.xdiv.";
    while (std::getline(lines, line)) {
      auto at = line.find(from);
      if (at == std::string::npos) continue;
      preset += line.substr(0, at) + "xdiv." + line.substr(at + from.size()) + "\n";
    }
    if (preset.empty()) throw MeasureError("no internal net of sl_div to hold");
  }
  write_text(folder + "/start.sp", "* internal nets of sl_div, held for the operating point\n" + preset);
  auto r = run_ngspice(folder, s.root + "/benches/blk_align_ring.sp");
  if (!r.figures.count("t_end") || r.figures["t_end"] < plan.tstop * 0.9999)
    throw MeasureError("the alignment run " + plan.name + " ended before its stop time");
  Ring g;
  g.w = read_wrdata(folder + "/ring.txt", {"ninj", "n2", "ref", "refb", "replica", "div", "strobe"});
  double half = vdd / 2;
  g.ninj_fall = crossings(g.w.time, g.w.at("ninj"), half, Edge::falling);
  g.n2_rise = crossings(g.w.time, g.w.at("n2"), half, Edge::rising);
  g.ref_rise = crossings(g.w.time, g.w.at("ref"), half, Edge::rising);
  g.refb_rise = crossings(g.w.time, g.w.at("refb"), half, Edge::rising);
  g.replica_fall = crossings(g.w.time, g.w.at("replica"), half, Edge::falling);
  g.div_rise = crossings(g.w.time, g.w.at("div"), half, Edge::rising);
  g.strobe_rise = crossings(g.w.time, g.w.at("strobe"), half, Edge::rising);
  if (g.ref_rise.size() != plan.ref_rises.size())
    throw MeasureError("the alignment run " + plan.name + " shows the wrong number of REF edges");
  return g;
}

// The free-running ring: period and the n2-rise to NINJ-fall stage delay over the settled periods
struct Free {
  double itrim = 0, period = 0, stage = 0, first_fall = 0;
};

Free free_edges(const Ring& g, double from, double to) {
  std::vector<double> falls;
  for (double t : g.ninj_fall)
    if (t >= from && t <= to) falls.push_back(t);
  if (falls.size() < 4) throw MeasureError("too few free-running NINJ edges");
  Free f;
  f.period = (falls.back() - falls.front()) / (falls.size() - 1);
  double sum = 0;
  for (double t : falls) sum += t - last_edge(g.n2_rise, t, t - f.period / 2);
  f.stage = sum / falls.size();
  f.first_fall = falls.front();
  return f;
}

// Trim current for the target frequency, by runs of the free ring; g near 0.9 sets the step
Free tune_ring(const Setup& s, const std::string& cells, double vdd, double target, double itrim,
               const std::string& name) {
  for (int attempt = 0; attempt < 5; ++attempt) {
    RingPlan plan;
    plan.name = name + "_tune" + std::to_string(attempt);
    plan.itrim = itrim;
    plan.tstop = kRelease + 12.0 / target;
    Ring g = ring_run(s, cells, vdd, plan);
    Free f = free_edges(g, kRelease + 4.0 / target, plan.tstop);
    f.itrim = itrim;
    double ratio = 1.0 / (f.period * target);
    if (std::fabs(ratio - 1) < 2e-3) return f;
    itrim *= std::pow(1 / ratio, 1 / 0.9);
  }
  throw MeasureError("the trim current did not reach the target frequency");
}

// Delays of the paths, from a free run with the divider and one REF edge at its end
struct Paths {
  double div_delay = 0, source_to_ref = 0, ref_to_refb = 0, ref_to_strobe = 0, ref_to_replica = 0, stage = 0;
};

Paths path_run(const Setup& s, const std::string& cells, double vdd, const Free& tuned, double target,
               const std::string& name) {
  RingPlan plan;
  plan.name = name + "_paths";
  plan.itrim = tuned.itrim;
  plan.nsel = 10;
  double source = kRelease + 13.0 / target;
  plan.ref_rises.push_back(source);
  plan.tstop = source + 0.4e-9;
  Ring g = ring_run(s, cells, vdd, plan);
  Paths p;
  double ref = g.ref_rise.front();
  double div = next_edge(g.div_rise, kRelease, ref);
  p.div_delay = div - last_edge(g.n2_rise, div, div - 0.5 / target);
  p.source_to_ref = ref - (source + kSourceEdge / 2);
  p.ref_to_refb = next_edge(g.refb_rise, ref, ref + 0.2e-9) - ref;
  p.ref_to_strobe = next_edge(g.strobe_rise, ref, ref + 0.2e-9) - ref;
  p.ref_to_replica = next_edge(g.replica_fall, ref, ref + 0.2e-9) - ref;
  p.stage = free_edges(g, kRelease + 4.0 / target, ref).stage;
  return p;
}

// Injections at the given thetas, four ring periods apart, in the given order, each measured against the NINJ edge the free ring
// would have made: theta is the aligned instant (REF's strobe less the divider's delay plus a ring stage)
// minus that edge; the phase correction is how far the edge two periods on moved, the edge correction how far
// the injected edge itself moved (the loop bench's pull, with its sign turned)
struct Injections {
  std::vector<CurvePoint> phase, edge;  // in the order placed
};

Injections inject(const Setup& s, const std::string& cells, double vdd, const Free& tuned, const Paths& paths,
                  const std::vector<double>& thetas, const std::string& name) {
  const int spacing = 4, measured = 2;
  double period = tuned.period;
  double aligned_from_source =
      kSourceEdge / 2 + paths.source_to_ref + paths.ref_to_strobe - paths.div_delay + tuned.stage;

  // Place the REF edges on the free edges, each moved on by the corrections expected before it
  RingPlan plan;
  plan.name = name;
  plan.itrim = tuned.itrim;
  double edge = tuned.first_fall, shift = 0;
  for (double theta : thetas) {
    edge += spacing * period;
    plan.ref_rises.push_back(edge + shift + theta - aligned_from_source);
    shift += std::clamp(0.65 * theta, -20e-12, 13e-12);
  }
  plan.tstop = edge + shift + (measured + 1.5) * period;
  Ring g = ring_run(s, cells, vdd, plan);

  Injections out;
  for (double ref : g.ref_rise) {
    double strobe = next_edge(g.strobe_rise, ref, ref + 0.2e-9);
    double aligned = strobe - paths.div_delay + tuned.stage;
    double before = last_edge(g.ninj_fall, aligned - 0.5 * period, aligned - 1.5 * period);
    double free_edge = before + period;
    double injected = next_edge(g.ninj_fall, free_edge - 0.5 * period, free_edge + 0.5 * period);
    double later = next_edge(g.ninj_fall, free_edge + (measured - 0.5) * period, free_edge + (measured + 0.5) * period);
    out.phase.push_back({aligned - free_edge, later - (free_edge + measured * period)});
    out.edge.push_back({aligned - free_edge, injected - free_edge});
  }
  return out;
}

// The sampler's balance: a pilot decision, then one ramp of DIV against the strobe up and back
Balance sampler_ramp(const Setup& s, const std::string& cells, double vdd) {
  const double period = 250e-12, tstart = 0.4e-9, step = 0.4e-12, span = 3.2e-12;
  auto run = [&](const std::string& name, const std::vector<double>& offsets) {
    std::string folder = s.dir + "/align_" + name;
    std::ostringstream p;
    p.precision(12);
    double tstop = tstart + (offsets.size() + 0.6) * period;
    p << ".param period=" << period << " tstart=" << tstart << " tstop=" << tstop << "\n";
    prepare_folder(s, folder, cells, p.str());
    std::vector<double> edges;
    for (size_t k = 0; k < offsets.size(); ++k) edges.push_back(tstart + k * period - offsets[k]);
    write_text(folder + "/clock.sp", pulse_train("clock_source", edges, period / 2, vdd, true));
    auto r = run_ngspice(folder, s.root + "/benches/blk_align_sampler.sp");
    if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
      throw MeasureError("the sampler run " + name + " ended before its stop time");
    Waveforms w = read_wrdata(folder + "/sampler.txt", {"strobe", "div", "early"});
    auto strobe = crossings(w.time, w.at("strobe"), vdd / 2, Edge::rising);
    auto div = crossings(w.time, w.at("div"), vdd / 2, Edge::rising);
    // The first decision follows the supply's ramp: drop it
    auto all = read_decisions(strobe, div, w.time, w.at("early"), vdd / 2, period / 2);
    if (all.size() != offsets.size()) throw MeasureError("the sampler run " + name + " lost a decision");
    return std::vector<Decision>(all.begin() + 1, all.end());
  };
  auto pilot = run("sampler_pilot", {0, 0, 0});
  double base = pilot.at(0).offset;
  std::vector<double> offsets = {0};
  for (double o = -span; o <= span + 1e-15; o += step) offsets.push_back(o - base);
  for (double o = span - step; o >= -span - 1e-15; o -= step) offsets.push_back(o - base);
  return ramp_balance(run("sampler_ramp", offsets));
}

std::vector<CurvePoint> sorted(std::vector<CurvePoint> curve) {
  std::sort(curve.begin(), curve.end(), [](const CurvePoint& a, const CurvePoint& c) { return a.theta < c.theta; });
  return curve;
}

void print(Figures& f, const std::string& name, double value) {
  f[name] = value;
  std::cout << name << " = " << value << "\n";
}

std::string index_name(double theta_ps) {
  std::ostringstream n;
  n << (theta_ps < 0 ? "m" : "p") << std::lround(std::fabs(theta_ps));
  return n.str();
}

}  // namespace

Figures align_blocks(const Setup& s, const std::string& cells) {
  double vdd = header_vdd(read_text(s.header));
  double cpu = child_cpu_minutes();
  Figures f;

  // Sampler's own balance, DIV against its strobe
  Balance b = sampler_ramp(s, cells, vdd);
  print(f, "sampler_balance_ps", b.balance * 1e12);
  print(f, "sampler_hysteresis_ps", b.hysteresis * 1e12);

  // Ring at 4 GHz, the paths, then the transfer curve on both sides
  Free tuned = tune_ring(s, cells, vdd, kTarget, 100e-6, "n16");
  Paths paths = path_run(s, cells, vdd, tuned, kTarget, "n16");
  print(f, "align_f_ghz", 1e-9 / tuned.period);
  print(f, "div_delay_ps", paths.div_delay * 1e12);
  print(f, "ring_stage_ps", tuned.stage * 1e12);
  print(f, "ref_to_refb_ps", paths.ref_to_refb * 1e12);
  print(f, "ref_to_strobe_ps", paths.ref_to_strobe * 1e12);
  print(f, "ref_to_replica_ps", paths.ref_to_replica * 1e12);
  // The loop model needs the curve to +-40 ps about its own zero, and the zero sits some ps off the placed
  // theta, so the outer points are placed at +-50 ps, with +-30 ps between them and +-20 ps
  const std::vector<double> targets = {0,      2e-12,   -2e-12, 5e-12,  -5e-12,  10e-12, -10e-12,
                                       20e-12, -20e-12, 30e-12, -30e-12, 50e-12, -50e-12};
  auto injections = inject(s, cells, vdd, tuned, paths, targets, "ptc");
  const auto& placed = injections.phase;
  auto curve = sorted(placed), edge = sorted(injections.edge);
  for (size_t i = 0; i < targets.size(); ++i) {
    // Each injection is named by the theta it was placed for, and the theta it met is printed beside it
    if (std::fabs(placed[i].theta - targets[i]) > 4e-12 + 0.2 * std::fabs(targets[i]))
      throw MeasureError("the injection placed at theta " + std::to_string(targets[i] * 1e12) + " ps met " +
                         std::to_string(placed[i].theta * 1e12) + " ps");
    if (targets[i] == 0) continue;
    std::string index = index_name(targets[i] * 1e12);
    print(f, "ptc_theta_ps_" + index, placed[i].theta * 1e12);
    print(f, "ptc_corr_ps_" + index, placed[i].correction * 1e12);
  }
  double zero = curve_zero(curve);
  // Two more injections 1 ps either side of that zero, so that the curve taken about its zero has a point
  // within 2 ps on each side. The zero sits some ps off the placed theta (4.5 ps at tt), so the target for a
  // wanted theta is interpolated from the first run's placed and met thetas; the run opens with an injection at
  // 0, as the first run does, because a run's first injection meets its theta differently from the later ones
  {
    std::vector<CurvePoint> met;  // theta met against theta placed
    for (size_t i = 1; i < targets.size(); ++i) met.push_back({placed[i].theta, targets[i]});
    met = sorted(met);
    const double wanted[] = {zero - 1e-12, zero + 1e-12};
    auto second = inject(s, cells, vdd, tuned, paths, {0, curve_value(met, wanted[0]), curve_value(met, wanted[1])},
                         "ptc_zero");
    const char* names[] = {"zm", "zp"};
    for (size_t i = 0; i < 2; ++i) {
      const auto& point = second.phase.at(i + 1);
      double from_zero = (point.theta - zero) * (i == 0 ? -1 : 1);
      if (from_zero <= 0 || from_zero > 2e-12)
        throw MeasureError("an injection placed 1 ps from the curve's zero met " +
                           std::to_string((point.theta - zero) * 1e12) + " ps from it");
      print(f, std::string("ptc_theta_ps_") + names[i], point.theta * 1e12);
      print(f, std::string("ptc_corr_ps_") + names[i], point.correction * 1e12);
      curve.push_back(point);
      edge.push_back(second.edge.at(i + 1));
    }
    curve = sorted(curve);
    edge = sorted(edge);
    zero = curve_zero(curve);
  }
  double beta = curve_slope(curve, zero, 5.5e-12);
  print(f, "ptc_zero_ps", zero * 1e12);
  print(f, "beta", beta);
  print(f, "beta_early", curve_slope(curve, zero + 3.5e-12, 3.6e-12));
  print(f, "beta_late", curve_slope(curve, zero - 3.5e-12, 3.6e-12));
  // The sampler balances with DIV late by its balance, so the ring's edge sits that far after the aligned
  // instant, at theta = -balance; the loop's pull is the injected edge's move there, sign turned
  double skew = curve_zero(edge);
  print(f, "edge_beta", curve_slope(edge, skew, 5.5e-12));
  print(f, "path_skew_ps", skew * 1e12);
  print(f, "align_theta_ps", (b.balance + skew) * 1e12);
  print(f, "pull_estimate_ps", -curve_value(edge, -b.balance) * 1e12);
  print(f, "cpu_min_align", child_cpu_minutes() - cpu);
  return f;
}

Figures align_at(const Setup& s, const std::string& cells, int nsel) {
  double vdd = header_vdd(read_text(s.header));
  double target = nsel * 250e6, cpu = child_cpu_minutes();
  std::string n = "n" + std::to_string(nsel);
  Free tuned = tune_ring(s, cells, vdd, target, 100e-6 * std::pow(target / kTarget, 1 / 0.9), n);
  Paths paths = path_run(s, cells, vdd, tuned, target, n);
  auto injections = inject(s, cells, vdd, tuned, paths, {-10e-12, -6e-12, -2e-12, 2e-12, 6e-12, 10e-12}, n + "_ptc");
  auto curve = sorted(injections.phase), edge = sorted(injections.edge);
  double zero = curve_zero(curve), skew = curve_zero(edge);
  Figures f;
  print(f, n + "_f_ghz", 1e-9 / tuned.period);
  print(f, n + "_div_delay_ps", paths.div_delay * 1e12);
  print(f, n + "_ring_stage_ps", tuned.stage * 1e12);
  print(f, n + "_ptc_zero_ps", zero * 1e12);
  print(f, n + "_beta", curve_slope(curve, zero, 5.5e-12));
  print(f, n + "_path_skew_ps", skew * 1e12);
  print(f, n + "_cpu_min", child_cpu_minutes() - cpu);
  return f;
}

double corner_beta(const Setup& s, const std::string& cells) {
  double vdd = header_vdd(read_text(s.header));
  Free tuned = tune_ring(s, cells, vdd, kTarget, 100e-6, "beta");
  Paths paths = path_run(s, cells, vdd, tuned, kTarget, "beta");
  auto curve = sorted(inject(s, cells, vdd, tuned, paths, {-4e-12, 4e-12, -1.5e-12, 1.5e-12}, "beta").phase);
  double beta = curve_slope(curve, curve_zero(curve), 5e-12);
  std::cout << "beta = " << beta << "\n";
  return beta;
}

}  // namespace sealock
