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

HoldRange hold_range(const std::vector<CurvePoint>& curve, double span) {
  if (curve.size() < 2) throw MeasureError("a hold range needs a transfer curve");
  HoldRange h;
  double zero = curve_zero(curve);
  // Outward from the zero on each side, the largest correction before the curve turns over: past its peak a
  // larger frequency error pushes theta further and the correction falls, so the lock slips there, whatever a
  // point further out (the pulse meeting another ring edge) may correct. A side that has not turned within its
  // points and stops short of the span gives only a lower bound, and says how far it reached.
  struct Side {
    double largest = 0, open = 0;
  };
  auto side = [&](int sign) {
    Side out;
    std::vector<CurvePoint> points;
    for (const auto& p : curve)
      if (sign * (p.theta - zero) > 0 && std::fabs(p.theta - zero) <= span) points.push_back(p);
    if (sign < 0) std::reverse(points.begin(), points.end());
    for (const auto& p : points) {
      double c = sign * p.correction * 1e12;
      if (c < kHoldTurn * out.largest) return out;
      out.largest = std::max(out.largest, c);
    }
    double reach = sign > 0 ? curve.back().theta - zero : zero - curve.front().theta;
    if (reach < span) out.open = reach * 1e12;
    return out;
  };
  Side early = side(+1), late = side(-1);
  h.early_ps = early.largest;
  h.early_open_ps = early.open;
  h.late_ps = late.largest;
  h.late_open_ps = late.open;
  h.zero_ps = zero * 1e12;
  h.early_pct = h.early_ps * 1e-12 / kRefPeriod * 100;
  h.late_pct = h.late_ps * 1e-12 / kRefPeriod * 100;
  return h;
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

std::vector<double> learned_shifts(const std::vector<PlacedInjection>& run, const std::vector<double>& thetas) {
  if (run.size() < 3) throw MeasureError("placement needs an earlier run of three injections or more");
  if (thetas.empty()) throw MeasureError("no injection to place");
  std::vector<CurvePoint> moves;
  double offset_rest = 0;
  for (size_t i = 0; i < run.size(); ++i) {
    const auto& p = run[i];
    for (double v : {p.target, p.allowed, p.met, p.shift, p.move})
      if (!std::isfinite(v)) throw MeasureError("an earlier injection's figures are not finite");
    moves.push_back({p.met, p.move});
    if (i > 0) offset_rest += (p.met - p.target - p.allowed + p.shift) / (run.size() - 1);
  }
  for (double t : thetas)
    if (!std::isfinite(t)) throw MeasureError("a theta to place is not finite");
  std::sort(moves.begin(), moves.end(), [](const CurvePoint& a, const CurvePoint& b) { return a.theta < b.theta; });
  for (size_t i = 1; i < moves.size(); ++i)
    if (!(moves[i].theta > moves[i - 1].theta)) throw MeasureError("two earlier injections met the same theta");
  auto move_at = [&](double theta) {
    const auto &lo = moves.front(), &hi = moves.back();
    if (theta < lo.theta || theta > hi.theta) {
      const auto& a = theta < lo.theta ? moves[0] : moves[moves.size() - 2];
      const auto& b = theta < lo.theta ? moves[1] : moves.back();
      return a.correction + (b.correction - a.correction) * (theta - a.theta) / (b.theta - a.theta);
    }
    return curve_value(moves, theta);
  };
  const auto& first = run.front();
  double offset_first = first.met - first.target - first.allowed + first.shift;
  std::vector<double> out;
  double shift = first.shift;
  for (size_t i = 0; i < thetas.size(); ++i) {
    out.push_back(shift - (i == 0 ? offset_first : offset_rest));
    shift += move_at(thetas[i]);
  }
  return out;
}

// The trim current for a target from the chain part's band 10 (the ring deck's band), its frequencies against the
// trim DAC's measured current at the table's trims, ln I linear in ln f between the two that straddle it; 100 uA
// without them (the align command alone) or outside them. At tt in CI's run on 115fcd6 the table puts 4 GHz at
// 102.25 uA and the ring deck tuned to 102.21 uA, where 100 uA took a second run, and a third at three corners.
double chain_itrim(const Figures& chain, double target) {
  std::vector<std::pair<double, double>> row;  // current, frequency
  for (int trim : {0, 64, 128, 192, 255}) {
    auto f = chain.find("f_ghz_b10_t" + std::to_string(trim)), i = chain.find("itrim_ua_t" + std::to_string(trim));
    if (f == chain.end() || i == chain.end()) return 100e-6;
    if (!(i->second > 0 && f->second > 0)) throw MeasureError("the chain part's band 10 has a current or frequency not positive");
    row.push_back({i->second * 1e-6, f->second * 1e9});
  }
  for (size_t k = 1; k < row.size(); ++k)
    if (row[k - 1].second <= target && target <= row[k].second) {
      double x = std::log(target / row[k - 1].second) / std::log(row[k].second / row[k - 1].second);
      return row[k - 1].first * std::pow(row[k].first / row[k - 1].first, x);
    }
  return 100e-6;
}

ModelPaths model_paths(const Figures& align) {
  auto need = [&](const std::string& key) {
    auto it = align.find(key);
    if (it == align.end() || !std::isfinite(it->second)) throw MeasureError("the alignment part gave no " + key);
    return it->second;
  };
  ModelPaths m;
  double to_div = need("ninj_to_div_ps"), stage = need("ring_stage_ps");
  m.strobe_delay_ps = 0;
  m.ckdiv_lead_ps = stage;
  m.div_delay_ps = stage + to_div;
  m.ptc_zero_ps = -to_div - need("ptc_zero_ps");
  return m;
}

namespace {

constexpr double kRelease = 0.4e-9;  // the ring and divider leave reset
constexpr double kSourceEdge = 15e-12;
// The ring decks' maximum step: 2 ps for the alignment part and the hold range (V5). Against 1 ps it moved the worst
// of the three N's pull and path skew by at most 0.08 ps at tt, ss_cold and ff_hot (0.15 ps at N = 16 at tt), the
// path delays by up to 0.21 ps, and cut the part's CPU by about a third; the noise bench's beta keeps 1 ps
constexpr double kAlignStep = 2e-12, kBetaStep = 1e-12;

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
  std::vector<double> ninj_fall, n2_rise, ref_rise, refb_rise, replica_fall, div_rise, copy_fall, clock_rise, ckdiv_rise;
  double tmax = 0;  // the step the run ended at
};

struct RingPlan {
  std::string name;
  double itrim = 100e-6, tstop = 0, tmax = kAlignStep;
  int nsel = 0;  // 0: divider loads only
  std::vector<double> ref_rises;
};

Ring ring_run(const Setup& s, const std::string& cells, double vdd, const RingPlan& plan) {
  std::string folder = s.dir + "/align_" + plan.name;
  auto params = [&](double tmax) {
    std::ostringstream p;
    p.precision(12);
    p << ".param itrim=" << plan.itrim << " tstop=" << plan.tstop << " tmax=" << tmax << "\n"
      << ".param with_divider=" << (plan.nsel ? 1 : 0);
    for (int b = 0; b < 5; ++b) p << " nbit" << b << "=" << ((plan.nsel >> b) & 1);
    p << "\n";
    return p.str();
  };
  prepare_folder(s, folder, cells, params(plan.tmax));
  double high = 2e-9;
  for (size_t i = 1; i < plan.ref_rises.size(); ++i)
    high = std::min(high, 0.5 * (plan.ref_rises[i] - plan.ref_rises[i - 1]));
  write_text(folder + "/ref.sp", pulse_train("ref_source", plan.ref_rises, high, vdd, false));
  // Run a run that stops on its time step again at the 1 ps step: at ff_cold the N = 16 tune run at 2 ps stopped
  // at node itrim (CI run on a clean clone of 1063643)
  RunResult r;
  double used = plan.tmax;
  try {
    r = run_ngspice(folder, s.root + "/benches/blk_align_ring.sp");
  } catch (const MeasureError&) {
    std::string log = read_text(folder + "/blk_align_ring.sp.log");
    if (plan.tmax <= kBetaStep || log.find("Timestep too small") == std::string::npos) throw;
    used = kBetaStep;
    std::cout << "align_step_retry: " << plan.name << " again at " << used * 1e12 << " ps\n";
    write_text(folder + "/params.sp", params(used));
    r = run_ngspice(folder, s.root + "/benches/blk_align_ring.sp");
  }
  if (!r.figures.count("t_end") || r.figures["t_end"] < plan.tstop * 0.9999)
    throw MeasureError("the alignment run " + plan.name + " ended before its stop time");
  Ring g;
  g.tmax = used;
  g.w = read_wrdata(folder + "/ring.txt", {"ninj", "n2", "ref", "refb", "replica", "div", "ninj_copy", "clock", "ckdiv"});
  double half = vdd / 2;
  g.ninj_fall = crossings(g.w.time, g.w.at("ninj"), half, Edge::falling);
  g.n2_rise = crossings(g.w.time, g.w.at("n2"), half, Edge::rising);
  g.ref_rise = crossings(g.w.time, g.w.at("ref"), half, Edge::rising);
  g.refb_rise = crossings(g.w.time, g.w.at("refb"), half, Edge::rising);
  g.replica_fall = crossings(g.w.time, g.w.at("replica"), half, Edge::falling);
  g.div_rise = crossings(g.w.time, g.w.at("div"), half, Edge::rising);
  g.copy_fall = crossings(g.w.time, g.w.at("ninj_copy"), half, Edge::falling);
  g.clock_rise = crossings(g.w.time, g.w.at("clock"), half, Edge::rising);
  g.ckdiv_rise = crossings(g.w.time, g.w.at("ckdiv"), half, Edge::rising);
  if (g.ref_rise.size() != plan.ref_rises.size())
    throw MeasureError("the alignment run " + plan.name + " shows the wrong number of REF edges");
  return g;
}

// The free-running ring: period and the n2-rise to NINJ-fall stage delay over the settled periods, and the step it
// ran at, which every later run of the same ring keeps so that its free edges are the tune run's
struct Free {
  double itrim = 0, period = 0, stage = 0, first_fall = 0, tmax = kAlignStep;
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

// The free ring's settled window for a tune run: from four periods after the release to eight and a half, four or five
// NINJ falls (twelve periods once, then nine and a half). At tt (N = 16) the period that starts 3.5 periods after the
// release is 0.04 ps short of the settled one, and the next 0.01 ps.
constexpr double kTuneFrom = 4.0, kTuneTo = 8.5;

// A known point of the ring's frequency against the trim current, to guess a new target's current from
struct TunedPoint {
  double itrim = 0, f = 0;
};

// Trim current for the target frequency, by runs of the free ring. The first run is at the guess; each later one
// corrects by the local slope g of ln f against ln itrim, from the last two runs where they differ by 0.5% or more
// (g near 0.94 otherwise: between 2.5 and 4.5 GHz the ring's own g is 0.91 to 0.96 at the corners). Once g was 0.9
// always, which overshot by a few tenths of a percent and took a third run at three corners in four.
Free tune_ring(const Setup& s, const std::string& cells, double vdd, double target, double itrim,
               const std::string& name, double tmax = kAlignStep) {
  TunedPoint last;
  double g = 0.94;
  for (int attempt = 0; attempt < 5; ++attempt) {
    RingPlan plan;
    plan.name = name + "_tune" + std::to_string(attempt);
    plan.itrim = itrim;
    plan.tmax = tmax;
    plan.tstop = kRelease + kTuneTo / target;
    Ring g_run = ring_run(s, cells, vdd, plan);
    // Keep the step a retry fell back to for the ring's later runs
    tmax = g_run.tmax;
    Free f = free_edges(g_run, kRelease + kTuneFrom / target, plan.tstop);
    f.itrim = itrim;
    f.tmax = tmax;
    double freq = 1.0 / f.period, ratio = freq / target;
    if (std::fabs(ratio - 1) < 2e-3) return f;
    if (last.itrim > 0 && std::fabs(std::log(itrim / last.itrim)) > 5e-3)
      g = std::clamp(std::log(freq / last.f) / std::log(itrim / last.itrim), 0.5, 1.5);
    last = {itrim, freq};
    itrim *= std::pow(1 / ratio, 1 / g);
  }
  throw MeasureError("the trim current did not reach the target frequency");
}

// The trim current guessed for a target from tuned points of the same ring: from one, with g = 0.94; from two or
// more, by ln itrim linear in ln f through the two nearest the target
double guess_itrim(const std::vector<TunedPoint>& known, double target) {
  if (known.empty()) return 100e-6 * std::pow(target / kTarget, 1 / 0.9);
  std::vector<TunedPoint> k = known;
  std::sort(k.begin(), k.end(), [target](const TunedPoint& a, const TunedPoint& b) {
    return std::fabs(std::log(a.f / target)) < std::fabs(std::log(b.f / target));
  });
  double g = 0.94;
  if (k.size() > 1 && std::fabs(std::log(k[0].itrim / k[1].itrim)) > 5e-3)
    g = std::clamp(std::log(k[0].f / k[1].f) / std::log(k[0].itrim / k[1].itrim), 0.5, 1.5);
  return k[0].itrim * std::pow(target / k[0].f, 1 / g);
}

// Delays of the paths, from a free run with the divider and one REF edge at its end
struct Paths {
  // div_delay: NINJ's fall to DIV's rise, through the ring stage to n4, CKDIV and the divider's output flop
  double div_delay = 0, source_to_ref = 0, ref_to_refb = 0, ref_to_replica = 0;
  // the two paths element by element: NINJ to CKDIV and CKDIV to DIV; REF to the copy's NINJ fall (its neutral edge), on
  // to its CKDIV and to REFB
  double ninj_to_ckdiv = 0, ckdiv_to_div = 0, ref_to_copy = 0, copy_to_clock = 0, clock_to_refb = 0;
};

Paths path_run(const Setup& s, const std::string& cells, double vdd, const Free& tuned, double target,
               const std::string& name) {
  RingPlan plan;
  plan.name = name + "_paths";
  plan.itrim = tuned.itrim;
  plan.tmax = tuned.tmax;
  plan.nsel = 10;
  // DIV first rises 4.6 to 4.8 periods after the release (N = 10 to 18, tt and ss_cold), and REF follows at six
  // periods; the paths from REF end within 0.11 ns of it (REFB). REF was at nine periods once, for a stage delay from
  // the falls after four periods that no figure used, and at 13 before that, with the run 0.4 ns past it. REF stays
  // a whole number of periods from nine, as the REFB copy's delay follows the ring's phase through VCN: at 6.5
  // periods copy_to_clock_ps moved 0.59 ps and ref_to_refb_ps 0.39 ps at tt.
  double source = kRelease + 6.0 / target;
  plan.ref_rises.push_back(source);
  plan.tstop = source + 0.25e-9;
  Ring g = ring_run(s, cells, vdd, plan);
  Paths p;
  double ref = g.ref_rise.front();
  double div = next_edge(g.div_rise, kRelease, ref);
  double ninj = last_edge(g.ninj_fall, div, div - 0.5 / target), ckdiv = last_edge(g.ckdiv_rise, div, ninj);
  p.div_delay = div - ninj;
  p.ninj_to_ckdiv = ckdiv - ninj;
  p.ckdiv_to_div = div - ckdiv;
  p.source_to_ref = ref - (source + kSourceEdge / 2);
  p.ref_to_refb = next_edge(g.refb_rise, ref, ref + 0.2e-9) - ref;
  p.ref_to_replica = next_edge(g.replica_fall, ref, ref + 0.2e-9) - ref;
  double copy = next_edge(g.copy_fall, ref, ref + 0.2e-9), clock = next_edge(g.clock_rise, copy, copy + 0.2e-9);
  p.ref_to_copy = copy - ref;
  p.copy_to_clock = clock - copy;
  p.clock_to_refb = ref + p.ref_to_refb - clock;
  return p;
}

// Injections at the given thetas, four ring periods apart, in the given order, each measured against the NINJ
// edge the free ring would have made: theta is the aligned instant (REFB less NINJ's delay to DIV, the NINJ edge
// whose DIV meets REFB) minus that edge; the phase correction is how far the edge two periods on moved, the edge correction
// how far the injected edge itself moved (the loop bench's pull, with its sign turned). Each REF edge is placed on
// the free ring's edge plus the shift allowed for it, the ring's shift from the corrections before it.
struct Injections {
  std::vector<CurvePoint> phase, edge;  // in the order placed
  std::vector<PlacedInjection> placed;
};

// The shifts to allow for with nothing measured yet: each injection corrects by 0.65 of its theta, within
// -20 and +13 ps (tt); at the other corners the corrections reach further, and a run placed this way is a pilot
std::vector<double> guessed_shifts(const std::vector<double>& thetas) {
  std::vector<double> out;
  double shift = 0;
  for (double theta : thetas) {
    out.push_back(shift);
    shift += std::clamp(0.65 * theta, -20e-12, 13e-12);
  }
  return out;
}

Injections inject(const Setup& s, const std::string& cells, double vdd, const Free& tuned, const Paths& paths,
                  const std::vector<double>& thetas, const std::vector<double>& allowed, const std::string& name) {
  // The first injection comes a period after the tune run's first settled fall (four periods once: the free ring's
  // period there is within 0.01 ps of the settled one). Three periods apart moved the zero at N = 10 and 18 by 0.1 ps
  // at tt: REF's fall moves the ring by 0.06 (N = 16) to 0.17 ps (N = 10) about a period later, after the edge two
  // periods on that gives the correction; four periods apart, that move comes before the edge the next injection is
  // measured from, and three apart, after it.
  const int lead = 1, spacing = 4, measured = 2, moved = 3;
  if (allowed.size() != thetas.size()) throw MeasureError("a shift is needed for each injection");
  double period = tuned.period;
  double aligned_from_source =
      kSourceEdge / 2 + paths.source_to_ref + paths.ref_to_refb - paths.div_delay;

  RingPlan plan;
  plan.name = name;
  plan.itrim = tuned.itrim;
  plan.tmax = tuned.tmax;
  std::vector<double> unshifted;  // the free ring's edge at each injection, with no injection before it
  for (size_t i = 0; i < thetas.size(); ++i) {
    unshifted.push_back(tuned.first_fall + (lead + spacing * i) * period);
    plan.ref_rises.push_back(unshifted.back() + allowed[i] + thetas[i] - aligned_from_source);
  }
  // half a period to spare past the last window, for the last injection's own move and any shift not allowed for
  plan.tstop = unshifted.back() + allowed.back() + (moved + 1) * period;
  Ring g = ring_run(s, cells, vdd, plan);

  Injections out;
  for (size_t i = 0; i < g.ref_rise.size(); ++i) try {
    double ref = g.ref_rise[i];
    double aligned = next_edge(g.refb_rise, ref, ref + 0.3e-9) - paths.div_delay;
    double before = last_edge(g.ninj_fall, aligned - 0.5 * period, aligned - 1.5 * period);
    double free_edge = before + period;
    double injected = next_edge(g.ninj_fall, free_edge - 0.5 * period, free_edge + 0.5 * period);
    double later = next_edge(g.ninj_fall, free_edge + (measured - 0.5) * period, free_edge + (measured + 0.5) * period);
    double after = next_edge(g.ninj_fall, free_edge + (moved - 0.5) * period, free_edge + (moved + 0.5) * period);
    out.phase.push_back({aligned - free_edge, later - (free_edge + measured * period)});
    out.edge.push_back({aligned - free_edge, injected - free_edge});
    PlacedInjection p;
    p.target = thetas[i];
    p.allowed = allowed[i];
    p.met = aligned - free_edge;
    p.shift = free_edge - unshifted[i];
    p.move = after - (free_edge + moved * period);
    out.placed.push_back(p);
  } catch (const MeasureError& e) {
    throw MeasureError(std::string(e.what()) + " at injection " + std::to_string(i) + " of " + name);
  }
  return out;
}

Injections inject(const Setup& s, const std::string& cells, double vdd, const Free& tuned, const Paths& paths,
                  const std::vector<double>& thetas, const std::string& name) {
  return inject(s, cells, vdd, tuned, paths, thetas, guessed_shifts(thetas), name);
}

// The sampler's balance: a pilot decision, then one ramp of DIV against CLK up and back. The ramp spans +-2.4 ps
// on the grid the +-3.2 ps ramp once took (the balance lies within -0.2 and 1.0 ps at the five corners), eight
// decisions fewer for the same turning points
Balance sampler_ramp(const Setup& s, const std::string& cells, double vdd) {
  const double period = 250e-12, tstart = 0.4e-9, step = 0.4e-12, span = 2.4e-12;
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
    Waveforms w = read_wrdata(folder + "/sampler.txt", {"clock", "div", "early"});
    auto clock = crossings(w.time, w.at("clock"), vdd / 2, Edge::rising);
    auto div = crossings(w.time, w.at("div"), vdd / 2, Edge::rising);
    // The first decision follows the supply's ramp: drop it
    auto all = read_decisions(clock, div, w.time, w.at("early"), vdd / 2, period / 2);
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

namespace {

// Thetas of the run at one N, about theta = 0 for the zero, beta and the path skew, placed by guess (each
// injection's theta is read as met). Out at +-100 ps an injection moves the ring by up to 70 ps, which a guess
// cannot place, so the hold range takes a pilot and a placed run. The figures need: the curve's zero (0.2 to 1 ps),
// beta within 5.5 ps of it (-2, 2 and 6), the edge curve's zero (the path skew, -3 to -11 ps in CI's run on 115fcd6)
// and its value at minus the sampler's balance (-1 to 0.2 ps). Eight thetas once, with +10 and +25 used by none of
// them and -25 reaching well past the deepest skew; now six, -16 the deepest.
const std::vector<double> kNearThetas = {-10e-12, -6e-12, -2e-12, 2e-12, 6e-12, -16e-12};
constexpr double kHoldSpan = 100e-12;
const std::vector<double> kHoldPilot = {0, 10e-12, -10e-12, 30e-12, -30e-12, 60e-12, -60e-12, 105e-12, -105e-12};
const std::vector<double> kHoldOffsets = {0,       10e-12, -10e-12, 20e-12,  -20e-12, 30e-12, -30e-12,
                                          50e-12,  -50e-12, 80e-12, -80e-12, 105e-12, -105e-12};

struct AtN {
  Free tuned;
  Paths paths;
  Injections injections;
};

AtN run_at(const Setup& s, const std::string& cells, double vdd, int nsel, const std::string& name,
          double itrim_guess) {
  double target = nsel * 250e6;
  AtN r;
  r.tuned = tune_ring(s, cells, vdd, target, itrim_guess, name);
  r.paths = path_run(s, cells, vdd, r.tuned, target, name);
  r.injections = inject(s, cells, vdd, r.tuned, r.paths, kNearThetas, name + "_ptc");
  return r;
}

void print_paths(Figures& f, const std::string& prefix, const Paths& p) {
  print(f, prefix + "ninj_to_ckdiv_ps", p.ninj_to_ckdiv * 1e12);
  print(f, prefix + "ckdiv_to_div_ps", p.ckdiv_to_div * 1e12);
  print(f, prefix + "ref_to_copy_ps", p.ref_to_copy * 1e12);
  print(f, prefix + "copy_to_clock_ps", p.copy_to_clock * 1e12);
  print(f, prefix + "clock_to_refb_ps", p.clock_to_refb * 1e12);
}

void print_hold(Figures& f, const std::string& prefix, const HoldRange& h) {
  print(f, prefix + "hold_ps_early", h.early_ps);
  print(f, prefix + "hold_ps_late", h.late_ps);
  print(f, prefix + "hold_pct_early", h.early_pct);
  print(f, prefix + "hold_pct_late", h.late_pct);
  for (auto [name, reach] : {std::pair<const char*, double>{"early", h.early_open_ps}, {"late", h.late_open_ps}})
    if (reach > 0)
      std::cout << prefix << "hold_ps_" << name << " is a lower bound: the curve had not turned at its last point, "
                << reach << " ps from its zero\n";
}

}  // namespace

Figures align_blocks(const Setup& s, const std::string& cells, const Figures& chain) {
  double vdd = header_vdd(read_text(s.header));
  double cpu = child_cpu_minutes();
  Figures f;

  // Sampler's own balance, DIV against CLK
  Balance b = sampler_ramp(s, cells, vdd);
  print(f, "sampler_balance_ps", b.balance * 1e12);
  print(f, "sampler_hysteresis_ps", b.hysteresis * 1e12);

  // Ring at 4 GHz, the paths, then the transfer curve on both sides
  Free tuned = tune_ring(s, cells, vdd, kTarget, chain_itrim(chain, kTarget), "n16");
  Paths paths = path_run(s, cells, vdd, tuned, kTarget, "n16");
  print(f, "align_f_ghz", 1e-9 / tuned.period);
  print(f, "ninj_to_div_ps", paths.div_delay * 1e12);
  print(f, "ring_stage_ps", tuned.stage * 1e12);
  print(f, "ref_to_refb_ps", paths.ref_to_refb * 1e12);
  print(f, "ref_to_replica_ps", paths.ref_to_replica * 1e12);
  print_paths(f, "", paths);
  // The loop model needs the curve to +-40 ps about its own zero, and that zero sits some ps off theta = 0 (about
  // 4.5 ps at tt). The corrections, and so the ring's shift at each later injection, differ by corner: guessed
  // from tt they put the outer injections 6 to 25 ps off their thetas at ss_cold, ss_hot and ff_hot. So a pilot run
  // finds the zero and how far each injection moves the ring, and the curve's run is placed from it: points at the
  // pilot's zero plus offsets, two of them 1 ps either side of it, the outer ones at +-50 ps. Should any injection
  // of that run miss its place, the run is placed once more from itself, about its own zero.
  // The pilot's zero comes from its points at +-10 ps (the curve is straight within 0.1 ps there: 0.20 against
  // 0.11 ps at tt in CI's run on 115fcd6); its points at +-3 ps are dropped, two injections fewer.
  const std::vector<double> pilot_targets = {0, 10e-12, -10e-12, 25e-12, -25e-12, 50e-12, -50e-12, 100e-12, -100e-12};
  Injections pilot = inject(s, cells, vdd, tuned, paths, pilot_targets, "ptc_pilot");
  for (size_t i = 0; i < pilot.placed.size(); ++i) {
    std::string index = i == 0 ? "0" : index_name(pilot_targets[i] * 1e12);
    std::cout << "ptc_pilot_" << index << ": met " << pilot.placed[i].met * 1e12 << " ps, moved the ring "
              << pilot.placed[i].move * 1e12 << " ps\n";
  }
  double pilot_zero = curve_zero(sorted(pilot.phase));
  print(f, "ptc_pilot_zero_ps", pilot_zero * 1e12);
  // The run opens at the zero, as a run's first injection meets its theta differently from the later ones. On the
  // early side (a late ring) the curve goes on to -80 and -100 ps: there the injection still advances the ring by
  // 39 and 53 ps at ff_cold, where the model, ending the curve at -50 ps, had ramped it to nothing at half a
  // period, and a ring restarting 114 ps late found no relock within 100 cycles. Both sides go on past 100 ps for
  // the hold range. The pilot goes out to +-100 ps too, so that the outer injections are placed from moves it met:
  // placed from its moves at +-50 ps they landed 20 ps short at tt, and past half a ring period a point wraps.
  // Beta takes the opener, zm, zp and +-5 ps (+-3 ps once too, two injections more for a straight stretch).
  const std::vector<double> offsets = {0,       -1e-12,  1e-12,   5e-12,   -5e-12,  10e-12,  -10e-12,
                                       20e-12,  -20e-12, 30e-12,  -30e-12, 50e-12,  -50e-12, -80e-12,
                                       -105e-12, 80e-12, 105e-12};
  std::vector<double> targets;
  for (double o : offsets) targets.push_back(pilot_zero + o);
  const int kPlacedRuns = 2;
  Injections run;
  std::vector<CurvePoint> curve, edge;
  double zero = 0;
  std::string missed;
  for (int attempt = 0; attempt < kPlacedRuns; ++attempt) {
    const Injections& from = attempt == 0 ? pilot : run;
    if (attempt > 0) {
      // placed again about the zero the placed run found, which is nearer the final one than the pilot's
      targets.clear();
      for (double o : offsets) targets.push_back(zero + o);
    }
    run = inject(s, cells, vdd, tuned, paths, targets, learned_shifts(from.placed, targets),
                 attempt == 0 ? "ptc" : "ptc_again");
    missed.clear();
    for (size_t i = 0; i < targets.size() && missed.empty(); ++i)
      if (std::fabs(run.phase[i].theta - targets[i]) > 4e-12 + 0.2 * std::fabs(targets[i]))
        missed = "the injection placed at theta " + std::to_string(targets[i] * 1e12) + " ps met " +
                 std::to_string(run.phase[i].theta * 1e12) + " ps";
    curve = sorted(run.phase);
    edge = sorted(run.edge);
    zero = curve_zero(curve);
    // The two beside the zero must fall on either side of the curve's own zero, within 2 ps, for the fit
    for (size_t i = 1; i <= 2 && missed.empty(); ++i) {
      double from_zero = (run.phase[i].theta - zero) * (offsets[i] < 0 ? -1 : 1);
      if (from_zero <= 0 || from_zero > 2e-12)
        missed = "an injection placed 1 ps from the curve's zero met " +
                 std::to_string((run.phase[i].theta - zero) * 1e12) + " ps from it";
    }
    print(f, "ptc_placed_runs", attempt + 1);
    if (missed.empty()) break;
    progress("alignment: " + missed + (attempt + 1 < kPlacedRuns ? "; placed again from that run" : ""));
  }
  if (!missed.empty()) throw MeasureError(missed);
  // Each injection is named by its offset from the zero it was placed about, the two beside it zm and zp; the
  // theta it met is printed beside its correction. The opener, at the zero itself, is in the curve but not among
  // the figures.
  for (size_t i = 1; i < offsets.size(); ++i) {
    std::string index = i == 1 ? "zm" : i == 2 ? "zp" : index_name(offsets[i] * 1e12);
    print(f, "ptc_theta_ps_" + index, run.phase[i].theta * 1e12);
    print(f, "ptc_corr_ps_" + index, run.phase[i].correction * 1e12);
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
  // the same four under the names the other N print them by
  print(f, "n16_align_theta_ps", f["align_theta_ps"]);
  print(f, "n16_beta", beta);
  print(f, "n16_pull_estimate_ps", f["pull_estimate_ps"]);
  print(f, "n16_path_skew_ps", f["path_skew_ps"]);
  print_hold(f, "", hold_range(curve, kHoldSpan));
  print(f, "cpu_min_align_n16", child_cpu_minutes() - cpu);

  // The alignment at the band's ends of N, where a ring stage is 40 and 22 ps. Each N's first trim current is
  // guessed from the currents already tuned (N = 10 from N = 16, N = 18 from both), so that a run or two of the
  // free ring is saved at each; they stay separate transients, as a transient's start costs about 0.5 CPU s
  // (its operating point) against 2.8 s a ns of the ring at a 1 ps step.
  std::vector<TunedPoint> known = {{tuned.itrim, 1 / tuned.period}};
  for (int nsel : {10, 18}) {
    Figures at = align_at(s, cells, nsel, b.balance, guess_itrim(known, nsel * 250e6));
    f.insert(at.begin(), at.end());
    known.push_back({at.at("n" + std::to_string(nsel) + "_itrim_ua") * 1e-6, at.at("n" + std::to_string(nsel) + "_f_ghz") * 1e9});
  }
  // The worst of the three N, signed, for the plan's budgets: pull within 1.5 ps (P5), path skew within +-0.8 ps
  auto worst = [&](const std::string& name) {
    double w = f.at("n16_" + name);
    for (const char* n : {"n10_", "n18_"})
      if (std::fabs(f.at(n + name)) > std::fabs(w)) w = f.at(n + name);
    return w;
  };
  print(f, "align_pull_worst_ps", worst("pull_estimate_ps"));
  print(f, "align_path_skew_worst_ps", worst("path_skew_ps"));
  print(f, "cpu_min_align", child_cpu_minutes() - cpu);
  return f;
}

Figures align_at(const Setup& s, const std::string& cells, int nsel, double balance, double itrim_guess) {
  double vdd = header_vdd(read_text(s.header));
  double cpu = child_cpu_minutes();
  std::string n = "n" + std::to_string(nsel);
  double target = nsel * 250e6;
  if (!std::isfinite(itrim_guess)) itrim_guess = guess_itrim({}, target);
  AtN r = run_at(s, cells, vdd, nsel, n, itrim_guess);
  auto curve = sorted(r.injections.phase), edge = sorted(r.injections.edge);
  double zero = curve_zero(curve), skew = curve_zero(edge);
  Figures f;
  print(f, n + "_f_ghz", 1e-9 / r.tuned.period);
  print(f, n + "_itrim_ua", r.tuned.itrim * 1e6);
  print(f, n + "_ninj_to_div_ps", r.paths.div_delay * 1e12);
  print_paths(f, n + "_", r.paths);
  print(f, n + "_ring_stage_ps", r.tuned.stage * 1e12);
  print(f, n + "_ptc_zero_ps", zero * 1e12);
  print(f, n + "_beta", curve_slope(curve, zero, 5.5e-12));
  print(f, n + "_path_skew_ps", skew * 1e12);
  if (std::isfinite(balance)) {
    print(f, n + "_align_theta_ps", (balance + skew) * 1e12);
    print(f, n + "_pull_estimate_ps", -curve_value(edge, -balance) * 1e12);
  }
  print(f, n + "_cpu_min", child_cpu_minutes() - cpu);
  return f;
}

Figures hold_range_at(const Setup& s, const std::string& cells, int nsel, const std::string& prefix) {
  double vdd = header_vdd(read_text(s.header)), target = nsel * 250e6;
  std::string name = prefix + "hold_n" + std::to_string(nsel);
  Free tuned = tune_ring(s, cells, vdd, target, guess_itrim({}, target), name);
  Paths paths = path_run(s, cells, vdd, tuned, target, name);
  // A pilot for the zero and each injection's move, then the curve placed about that zero from it. Both keep
  // within a share of the ring's period: near half a period the pulse meets the edge from its other side and moves
  // it by half a period, out of the window where the injected edge is looked for. At ss_cold N = 18 (a 222 ps
  // period) the pilot's +105 ps point shortened a period to 122 ps and the run failed on that missing edge; the
  // pilot, placed by guess, keeps within 0.4 of a period (89 ps there) and the placed run within 0.42 (93 ps,
  // and 105 ps at N = 16, unchanged)
  auto within = [&](double theta, double share) {
    double most = share * tuned.period;
    return std::clamp(theta, -most, most);
  };
  std::vector<double> pilot_thetas;
  for (double t : kHoldPilot) pilot_thetas.push_back(within(t, 0.4));
  Injections pilot = inject(s, cells, vdd, tuned, paths, pilot_thetas, name + "_pilot");
  double zero = curve_zero(sorted(pilot.phase));
  std::vector<double> targets;
  for (double o : kHoldOffsets) targets.push_back(zero + within(o, 0.42));
  Injections run = inject(s, cells, vdd, tuned, paths, targets, learned_shifts(pilot.placed, targets), name);
  Figures f;
  auto curve = sorted(run.phase);
  for (const auto& p : curve)
    std::cout << prefix << "hold_curve: theta " << p.theta * 1e12 << " ps, correction " << p.correction * 1e12
              << " ps\n";
  print_hold(f, prefix, hold_range(curve, kHoldSpan));
  return f;
}

double corner_beta(const Setup& s, const std::string& cells) {
  double vdd = header_vdd(read_text(s.header));
  Free tuned = tune_ring(s, cells, vdd, kTarget, 100e-6, "beta", kBetaStep);
  Paths paths = path_run(s, cells, vdd, tuned, kTarget, "beta");
  auto curve = sorted(inject(s, cells, vdd, tuned, paths, {-4e-12, 4e-12, -1.5e-12, 1.5e-12}, "beta").phase);
  double beta = curve_slope(curve, curve_zero(curve), 5e-12);
  std::cout << "beta = " << beta << "\n";
  return beta;
}

}  // namespace sealock
