// Oscillator chain: bias, trim DAC, band DAC and ring with its loads
#include "part_chain.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <complex>
#include <iostream>
#include <map>
#include <sstream>

namespace sealock {

namespace {

constexpr double kRippleAmplitude = 5e-3;
constexpr double kRippleFrequency = 20e6;
constexpr int kStepsPerCycle = 50;
// Steps of 5 ps and more stop ASAP7 runs with "timestep too small" as the ring starts, at any band;
// such a run is repeated with steps 0.7 times as long, twice at most
constexpr double kLongestStep = 4e-12;
constexpr int kStepRetries = 2;
const std::vector<int> kTableTrims = {0, 64, 128, 192, 255};

// Trim steps of the kick: 55/56, 63/64 and 127/128, both ways
const std::vector<std::pair<int, int>> kKickSteps = {{55, 56}, {56, 55}, {63, 64}, {64, 63}, {127, 128}, {128, 127}};

std::string fixed(double v, int digits = 4) {
  std::ostringstream o;
  o.precision(digits);
  o << std::fixed << v;
  return o.str();
}

void print(Figures& figures, const std::string& name, double value) {
  figures[name] = value;
  std::cout << name << " = " << value << "\n";
}

// Every code pin as a PWL through 1 kohm, moving with 15 ps edges at each segment's start
std::string code_sources(const std::vector<ChainSegment>& segments) {
  std::ostringstream w;
  w << "* code pins, stepped at each segment's start through 1 kohm\n";
  auto pin = [&](const std::string& name, auto level) {
    w << "V" << name << " " << name << "_code 0 PWL(0 " << level(segments.front());
    for (size_t k = 1; k < segments.size(); ++k) {
      double t = segments[k].start;
      w << "\n+ " << t << " " << level(segments[k - 1]) << " " << t + 15e-12 << " " << level(segments[k]);
    }
    w << ")\nB" << name << " " << name << "_source 0 V=v(" << name << "_code)*v(vdd)\n"
      << "R" << name << " " << name << "_source " << name << " 1k\n";
  };
  for (int k = 1; k <= 15; ++k) pin("f" + std::to_string(k), [k](const ChainSegment& g) { return g.band >= k ? 1 : 0; });
  for (int j = 0; j < 8; ++j) pin("t" + std::to_string(j), [j](const ChainSegment& g) { return (g.trim >> j) & 1; });
  return w.str();
}

std::string lower(std::string v) {
  for (auto& ch : v) ch = static_cast<char>(std::tolower(ch));
  return v;
}

// Split each line inside one subcircuit of the netlist into its fields, without its .subckt and .ends lines
std::vector<std::vector<std::string>> subckt_lines(const std::string& cells, const std::string& cell) {
  std::vector<std::vector<std::string>> out;
  std::istringstream in(cells);
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::vector<std::string> fields;
    for (std::string w; f >> w;) fields.push_back(w);
    if (fields.empty()) continue;
    std::string first = lower(fields[0]);
    if (first == ".subckt") {
      inside = fields.size() > 1 && fields[1] == cell;
      continue;
    }
    if (first.rfind(".ends", 0) == 0) inside = false;
    if (inside) out.push_back(fields);
  }
  return out;
}

}  // namespace

std::string gate_loads(const std::string& cells, const std::string& cell, const std::string& port, const std::string& net) {
  // fins summed by rail, model and length; any other parameter refuses the copy
  std::map<std::string, int> fins;
  int devices = 0;
  for (const auto& fields : subckt_lines(cells, cell)) {
    std::string first = lower(fields[0]);
    if ((first[0] != 'n' && first[0] != 'm') || fields.size() < 6 || fields[2] != port) continue;
    std::string rail = lower(fields[4]) == "vdd" ? "vdd" : lower(fields[4]) == "vss" ? "0" : "";
    if (rail.empty()) throw MeasureError("a " + port + " device of " + cell + " has its bulk on " + fields[4]);
    std::string length;
    int n = 0;
    for (size_t i = 6; i < fields.size(); ++i) {
      std::string p = lower(fields[i]);
      if (p.rfind("l=", 0) == 0) length = p;
      else if (p.rfind("nfin=", 0) == 0) n = std::stoi(p.substr(5));
      else throw MeasureError("unexpected parameter " + fields[i] + " on a " + port + " device of " + cell);
    }
    if (n <= 0 || length.empty()) throw MeasureError("a " + port + " device of " + cell + " has no fins or length");
    fins[rail + " " + fields[5] + " " + length] += n;
    ++devices;
  }
  if (fins.empty()) throw MeasureError("no device of " + cell + " on " + port + " in the netlist");
  std::string out = "* " + cell + "'s devices on " + port + ", summed into one inverter\n", node = lower(cell) + "_load";
  int k = 0;
  for (const auto& [key, n] : fins) {
    std::istringstream f(key);
    std::string rail, model, length;
    f >> rail >> model >> length;
    out += "N" + node + std::to_string(k++) + " " + node + " " + net + " " + rail + " " + rail + " " + model + " " +
           length + " nfin=" + std::to_string(n) + "\n";
  }
  // The inverter's output stands for the nodes the devices drive, about 0.2 fF each with wire and gates; with
  // only a wire load it was so fast that trap steps of 3 ps stopped on it
  return out + "C" + node + " " + node + " 0 " + std::to_string(devices * 2) + "e-16\n";
}

std::string injector_load(const std::string& cells) {
  std::string out = "* sl_inj with EN and REF low: its switches on NINJ held off, its gates on VCN\n";
  int k = 0, switches = 0;
  for (const auto& fields : subckt_lines(cells, "sl_inj")) {
    std::string first = lower(fields[0]);
    if (fields.size() < 4) continue;
    // Copy a capacitor on NINJ as it is
    if (first[0] == 'c' && (fields[1] == "NINJ" || fields[2] == "NINJ")) {
      out += "Cinj_ninj" + std::to_string(k++) + " ninj 0 " + fields[3] + "\n";
      continue;
    }
    if ((first[0] != 'n' && first[0] != 'm') || fields.size() < 6) continue;
    bool drain = fields[1] == "NINJ", source = fields[3] == "NINJ";
    if (fields[2] == "NINJ") throw MeasureError("a gate of sl_inj is on NINJ: its load is not a held-off switch");
    if (!drain && !source) continue;
    // Hold the switch off, its far side on the rail of its bulk, as EN low holds it in the circuit
    std::string rail = lower(fields[4]) == "vdd" ? "vdd" : lower(fields[4]) == "vss" ? "0" : "";
    if (rail.empty()) throw MeasureError("a NINJ device of sl_inj has its bulk on " + fields[4]);
    out += "Ninj_ninj" + std::to_string(k++) + " ninj " + rail + " " + rail + " " + rail;
    for (size_t i = 5; i < fields.size(); ++i) out += " " + fields[i];
    out += "\n";
    ++switches;
  }
  if (switches == 0) throw MeasureError("no switch of sl_inj on NINJ in the netlist");
  return out + gate_loads(cells, "sl_inj", "VCN", "vcn");
}

RunResult run_chain_deck(const Setup& s, const std::string& cells, const std::string& folder,
                         const std::function<std::string(double)>& params, double& tmax, bool say_retry,
                         bool injector_as_load) {
  std::string injector = injector_as_load ? injector_load(cells) : "Xinj vdd 0 ref inj_en vcn ninj refb sl_inj\n";
  write_text(folder + "/loads.sp", injector + gate_loads(cells, "sl_div", "CK", "ckdiv") +
                                       gate_loads(cells, "sl_retain", "CKIN", "ckbuf"));
  for (int attempt = 0;; ++attempt) {
    try {
      return run_ngspice(folder, s.root + "/benches/blk_chain.sp");
    } catch (const MeasureError&) {
      std::string log = read_text(folder + "/blk_chain.sp.log");
      if (attempt == kStepRetries || log.find("Timestep too small") == std::string::npos) throw;
      tmax *= 0.7;
      write_text(folder + "/params.sp", params(tmax));
      if (say_retry) {
        std::cout << "chain_step_retry = " << tmax << "\n";
        progress("chain run in " + folder + " stopped on its time step; again with " + fixed(tmax * 1e12, 2) + " ps");
      }
    }
  }
}

namespace {

struct ChainWaves {
  Waveforms wave;
  std::vector<double> edges, ck_rise, ck_fall;
};

// One run of blk_chain.sp over the segments; edges are NINJ's falls through half the supply
ChainWaves run_chain(const Setup& s, const std::string& cells, const std::string& folder,
                     const std::vector<ChainSegment>& segments, double tmax, double ripple, double t_ripple,
                     double longest = kLongestStep, bool filter = false, double vdd_scale = 1,
                     bool injector_as_load = false) {
  for (const auto& g : segments)
    if (g.band < 0 || g.band > 15 || g.trim < 0 || g.trim > 255 || !(g.start < g.measure_from && g.measure_from < g.end))
      throw MeasureError("a chain segment is out of range");
  double tstop = segments.back().end;
  tmax = std::min(tmax, longest);
  auto params = [&](double step) {
    std::ostringstream p;
    p << ".param tstop=" << tstop << " tmax=" << step << "\n"
      << ".param ripple=" << ripple << " fripple=" << kRippleFrequency << " tripple=" << t_ripple << "\n"
      << ".param filt=" << (filter ? 1 : 0) << "\n";
    // A later .param replaces the corner's supply: the deck reads params.sp after corner.sp
    if (vdd_scale != 1) p << ".param vdd=" << header_vdd(read_text(s.header)) * vdd_scale << "\n";
    return p.str();
  };
  prepare_folder(s, folder, cells, params(tmax));
  write_text(folder + "/codes.sp", code_sources(segments));

  RunResult r = run_chain_deck(s, cells, folder, params, tmax, true, injector_as_load);
  if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the chain run in " + folder + " ended before its stop time");
  ChainWaves c;
  c.wave = read_wrdata(folder + "/chain.txt", {"ninj", "vdd", "ckbuf", "itrim", "vbn", "vcn", "v_itrim"});
  const auto& t = c.wave.time;
  std::vector<double> ninj = c.wave.at("ninj"), ckbuf = c.wave.at("ckbuf");
  const auto& supply = c.wave.at("vdd");
  for (size_t i = 0; i < t.size(); ++i) {
    ninj[i] -= 0.5 * supply[i];
    ckbuf[i] -= 0.5 * supply[i];
  }
  c.edges = crossings(t, ninj, 0, Edge::falling);
  c.ck_rise = crossings(t, ckbuf, 0, Edge::rising);
  c.ck_fall = crossings(t, ckbuf, 0, Edge::falling);
  return c;
}

// Time-weighted mean of v over [t0, t1]
double window_mean(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
  // wrdata rounds the last time point, so a window may end a hair past it
  if (!t.empty() && t1 > t.back() && t1 < t.back() + 1e-13) t1 = t.back();
  if (t.empty() || t0 < t.front() || t1 > t.back() || !(t1 > t0)) throw MeasureError("mean window outside the run");
  double sum = 0;
  for (size_t i = 1; i < t.size(); ++i) {
    double a = std::max(t[i - 1], t0), b = std::min(t[i], t1);
    if (b <= a) continue;
    double va = sample(t, v, a), vb = sample(t, v, b);
    sum += 0.5 * (va + vb) * (b - a);
  }
  return sum / (t1 - t0);
}

// Expected frequency of a band at trim 0, for run lengths and steps only; corrected by what a run measured
double guess_hz(int band) { return 2.0e9 * std::pow(1.072, band); }

struct Table {
  std::vector<int> bands, trims;
  std::vector<std::vector<double>> f, current;  // [band index][trim index]
  std::vector<double> duty;                     // at each band's first trim
  double drift = 0;                             // worst relative change of period across a window's halves
};

// The bands of the list at the given trims, in runs of four bands, in the order of table_order. The windows once
// began 1 ns after a step of the band (with the whole trim span down as well, the trims running forwards in every
// band): at ss_hot the band DAC's output VCN was still moving there, and the window's halves differed by 0.2 to
// 0.4% against the 0.2% the settling check allows.
Table measure_table(const Setup& s, const std::string& cells, const std::vector<int>& bands,
                    const std::vector<int>& trims, const std::string& tag, double* scale,
                    bool injector_as_load = false) {
  Table table;
  table.bands = bands;
  table.trims = trims;
  table.f.assign(bands.size(), std::vector<double>(trims.size(), 0));
  table.current.assign(bands.size(), std::vector<double>(trims.size(), 0));
  table.duty.assign(bands.size(), 0);
  const size_t group = 4;
  for (size_t first = 0; first < bands.size(); first += group) {
    size_t last = std::min(bands.size(), first + group);
    double f_top = *scale * guess_hz(bands[last - 1]) * 1.15;
    std::vector<ChainSegment> segments;
    std::vector<std::pair<size_t, size_t>> cell;  // each segment's band and trim index in the table
    double t = 0;
    for (const auto& w : table_order(last - first, trims.size())) {
      size_t b = first + w.band;
      double period = 1.0 / (0.9 * *scale * guess_hz(bands[b]));
      ChainSegment g;
      g.band = bands[b];
      g.trim = trims[w.trim];
      g.start = t;
      g.measure_from = t + w.settle;
      g.end = g.measure_from + 6.5 * period;
      t = g.end;
      segments.push_back(g);
      cell.push_back({b, w.trim});
    }
    std::string folder = s.dir + "/" + tag + "_b" + std::to_string(bands[first]) + "_" + std::to_string(bands[last - 1]);
    ChainWaves c = run_chain(s, cells, folder, segments, 1.0 / (kStepsPerCycle * f_top), 0, 0, kLongestStep, false, 1,
                             injector_as_load);
    for (size_t i = 0; i < segments.size(); ++i) {
      const auto& g = segments[i];
      auto [b, k] = cell[i];
      double period = fit_period(c.edges, g.measure_from, g.end);
      double mid = 0.5 * (g.measure_from + g.end);
      double early = fit_period(c.edges, g.measure_from, mid, 3), late = fit_period(c.edges, mid, g.end, 3);
      table.drift = std::max(table.drift, std::fabs(late / early - 1));
      table.f[b][k] = 1.0 / period;
      table.current[b][k] = window_mean(c.wave.time, c.wave.at("itrim"), g.measure_from, g.end);
      if (k == 0) table.duty[b] = duty_percent(c.ck_rise, c.ck_fall, g.measure_from, g.end);
    }
    *scale = table.f[last - 1][0] / guess_hz(bands[last - 1]);
    progress("chain bands " + std::to_string(bands[first]) + " to " + std::to_string(bands[last - 1]) + ": " +
             fixed(table.f[first][0] * 1e-9) + " to " + fixed(table.f[last - 1].back() * 1e-9) + " GHz");
  }
  return table;
}

// One band's row and the trim kicks in one run: the table's trims, then every kick step, each held long
// enough for a line through its edges on both sides
struct Row {
  std::vector<double> f, current;
  std::vector<double> kicks;
  double duty = 0;
};
Row measure_row(const Setup& s, const std::string& cells, int band, double f_guess, bool injector_as_load = false) {
  double period = 1.0 / f_guess;
  std::vector<ChainSegment> segments;
  double t = 0;
  auto add = [&](int trim, double settle, double hold) {
    ChainSegment g{band, trim, t, t + settle, t + settle + hold};
    segments.push_back(g);
    t = g.end;
  };
  for (int trim : kTableTrims) add(trim, segments.empty() ? 2.5e-9 : 1.0e-9, 6.5 * period);
  const double before = 10 * period, skip = 0.8e-9, after = 10 * period;
  for (const auto& [from, to] : kKickSteps) {
    if (segments.back().trim != from) add(from, 1.0e-9, before);
    add(to, skip, after);
  }
  ChainWaves c = run_chain(s, cells, s.dir + "/chain_row_b" + std::to_string(band), segments,
                           1.0 / (kStepsPerCycle * f_guess * 1.1), 0, 0, kLongestStep, false, 1, injector_as_load);
  Row row;
  for (size_t k = 0; k < kTableTrims.size(); ++k) {
    const auto& g = segments[k];
    row.f.push_back(1.0 / fit_period(c.edges, g.measure_from, g.end));
    row.current.push_back(window_mean(c.wave.time, c.wave.at("itrim"), g.measure_from, g.end));
  }
  row.duty = duty_percent(c.ck_rise, c.ck_fall, segments[2].measure_from, segments[2].end);
  for (size_t k = kTableTrims.size(); k < segments.size(); ++k) {
    const auto& g = segments[k - 1];
    const auto& h = segments[k];
    bool is_step = std::any_of(kKickSteps.begin(), kKickSteps.end(),
                               [&](const auto& p) { return p.first == g.trim && p.second == h.trim; });
    if (is_step) row.kicks.push_back(phase_kick(c.edges, g.measure_from, h.start, skip, h.end));
  }
  if (row.kicks.size() != kKickSteps.size()) throw MeasureError("the kick run lost a step");
  return row;
}

std::vector<int> all_bands() {
  std::vector<int> bands;
  for (int b = 0; b < 16; ++b) bands.push_back(b);
  return bands;
}

}  // namespace

std::vector<TableWindow> table_order(size_t bands, size_t trims) {
  if (bands == 0 || trims == 0) throw MeasureError("a table run needs a band and a trim");
  // A full trim span settles in 2 ns at ss_cold (the ITRIM node's pole); a band step in 2 ns at ss_hot, where VCN
  // follows the band DAC with a time constant of about 0.45 ns and still moved 0.2 to 0.4% of the period across a
  // window that began 1 ns after the step
  std::vector<TableWindow> out;
  for (size_t b = 0; b < bands; ++b)
    for (size_t j = 0; j < trims; ++j) {
      size_t k = b % 2 ? trims - 1 - j : j;
      out.push_back({b, k, out.empty() ? 2.5e-9 : 2.0e-9});
    }
  return out;
}

double fit_period(const std::vector<double>& edges, double t0, double t1, int min_edges) {
  std::vector<double> used;
  for (double e : edges)
    if (e >= t0 && e <= t1) used.push_back(e);
  if (static_cast<int>(used.size()) < min_edges) throw MeasureError("too few edges for a period");
  double n = used.size(), sk = 0, st = 0, skk = 0, skt = 0;
  for (size_t k = 0; k < used.size(); ++k) {
    sk += k;
    st += used[k];
    skk += double(k) * k;
    skt += k * used[k];
  }
  double period = (n * skt - sk * st) / (n * skk - sk * sk);
  if (!(period > 0)) throw MeasureError("edges do not advance");
  return period;
}

double phase_kick(const std::vector<double>& edges, double t_before, double t_step, double skip, double t_after) {
  // Number the edges from the first edge after the step
  auto first_after = std::lower_bound(edges.begin(), edges.end(), t_step);
  if (first_after == edges.end()) throw MeasureError("no edge after the step");
  long origin = first_after - edges.begin();
  auto line = [&](double a, double b) {
    double n = 0, sk = 0, st = 0, skk = 0, skt = 0;
    for (size_t i = 0; i < edges.size(); ++i) {
      if (edges[i] < a || edges[i] >= b) continue;
      double k = static_cast<double>(static_cast<long>(i) - origin);
      n += 1;
      sk += k;
      st += edges[i];
      skk += k * k;
      skt += k * edges[i];
    }
    if (n < 6) throw MeasureError("too few edges around a trim step");
    double slope = (n * skt - sk * st) / (n * skk - sk * sk);
    return (st - slope * sk) / n;  // the line's time at the first edge after the step
  };
  return line(t_step + skip, t_after) - line(t_before, t_step);
}

Modulation fit_modulation(const std::vector<double>& edges, double t0, double t1, double f_mod, double t_zero) {
  // Instantaneous frequency of each period at its midpoint, fitted by least squares to
  // f0 + drift (t - tm) + a sin + b cos
  std::vector<std::array<double, 5>> rows;
  std::vector<double> y;
  double tm = 0.5 * (t0 + t1), w = 2 * M_PI * f_mod;
  for (size_t i = 1; i < edges.size(); ++i) {
    if (edges[i - 1] < t0 || edges[i] > t1) continue;
    double mid = 0.5 * (edges[i] + edges[i - 1]);
    double f = 1.0 / (edges[i] - edges[i - 1]);
    double x = (mid - tm) / (t1 - t0);
    rows.push_back({1.0, x, std::sin(w * (mid - t_zero)), std::cos(w * (mid - t_zero)), x * x});
    y.push_back(f);
  }
  if (rows.size() < 40 || (t1 - t0) * f_mod < 0.9) throw MeasureError("too few periods for the modulation fit");
  const int n = 5;
  double a[n][n + 1] = {};
  for (size_t r = 0; r < rows.size(); ++r)
    for (int i = 0; i < n; ++i) {
      for (int j = 0; j < n; ++j) a[i][j] += rows[r][i] * rows[r][j];
      a[i][n] += rows[r][i] * y[r];
    }
  for (int c = 0; c < n; ++c) {
    int pivot = c;
    for (int r = c + 1; r < n; ++r)
      if (std::fabs(a[r][c]) > std::fabs(a[pivot][c])) pivot = r;
    for (int j = 0; j <= n; ++j) std::swap(a[c][j], a[pivot][j]);
    if (std::fabs(a[c][c]) < 1e-300) throw MeasureError("the modulation fit is singular");
    for (int r = 0; r < n; ++r) {
      if (r == c) continue;
      double k = a[r][c] / a[c][c];
      for (int j = c; j <= n; ++j) a[r][j] -= k * a[c][j];
    }
  }
  Modulation m;
  m.f0 = a[0][n] / a[0][0];
  m.in_phase = a[2][n] / a[2][2] / m.f0;
  m.quadrature = a[3][n] / a[3][3] / m.f0;
  if (!(m.f0 > 0)) throw MeasureError("the modulation fit found no frequency");
  return m;
}

double least_overlap_pct(const std::vector<double>& f_trim0, const std::vector<double>& f_trim255) {
  if (f_trim0.size() != f_trim255.size() || f_trim0.size() < 2) throw MeasureError("the overlap needs two bands or more");
  double least = 1e300;
  for (size_t b = 0; b + 1 < f_trim0.size(); ++b) {
    if (!(f_trim0[b + 1] > 0)) throw MeasureError("a band has no frequency");
    least = std::min(least, 100.0 * (f_trim255[b] / f_trim0[b + 1] - 1.0));
  }
  return least;
}

double codes_needed(double g_min, double g_max) {
  if (!(g_min > 0) || g_max < g_min) throw MeasureError("g out of order");
  return g_max * (std::pow(1.087, 1.0 / g_min) - 1.0) / 0.0004;
}

TableCode table_code(const std::vector<int>& trims, const std::vector<std::vector<double>>& f, double target) {
  TableCode best;
  int best_margin = -1;
  for (size_t b = 0; b < f.size(); ++b) {
    if (f[b].size() != trims.size()) throw MeasureError("a band's row of the table is short");
    if (target < f[b].front() || target > f[b].back()) continue;
    size_t k = 1;
    while (k + 1 < trims.size() && f[b][k] < target) ++k;
    double x = std::log(target / f[b][k - 1]) / std::log(f[b][k] / f[b][k - 1]);
    int trim = static_cast<int>(std::lround(trims[k - 1] + x * (trims[k] - trims[k - 1])));
    int margin = std::min(trim, 255 - trim);
    if (margin > best_margin) {
      best_margin = margin;
      best = {static_cast<int>(b), trim, target};
    }
  }
  if (best.band < 0) throw MeasureError("no band reaches the target");
  return best;
}

// The table: every band at trims 0 and 255, and the 4 GHz band at every trim of the table. The trim DAC's
// current does not depend on the band, so the inner trims of the other bands follow from their own g and the
// measured current at each trim; the 4 GHz band checks that against its own measured row.
Figures chain_blocks(const Setup& s, const std::string& cells) {
  check_cells(s, cells, {"sl_bias", "sl_trimdac", "sl_fsdac", "sl_ring", "sl_inj", "sl_retain"});
  double cpu = child_cpu_minutes();
  Figures figures;
  // The first run's windows are 6.5 periods at 0.9 times the frequency this scale guesses: 0.85 is the slowest
  // corner's (ss_cold: 0.88, and 0.85 with doubled wire loads), where 0.75 gave every corner 1 to 3 periods more
  // than the later runs. The step of that run is 4 ps (kLongestStep) at either scale.
  double scale = 0.85;
  // The injector is held off in every run here (EN and REF low), so its load stands in for it (injector_load):
  // 74 of the deck's 247 devices for 3, with the table's frequencies within 0.001% of the whole cell's
  Table edges = measure_table(s, cells, all_bands(), {0, 255}, "chain", &scale, true);
  TableCode coarse = table_code({0, 255}, edges.f, kTarget);
  Row row = measure_row(s, cells, coarse.band, kTarget, true);

  // g of every band, and the inner trims from it
  std::vector<double> g(16), bottom, top;
  std::vector<std::vector<double>> f(16);
  double current_spread = 0, check = 0;
  for (int b = 0; b < 16; ++b) {
    g[b] = std::log(edges.f[b][1] / edges.f[b][0]) / std::log(edges.current[b][1] / edges.current[b][0]);
    for (int k : {0, 1})
      current_spread = std::max(current_spread, std::fabs(edges.current[b][k] / edges.current[0][k] - 1));
    for (size_t k = 0; k < kTableTrims.size(); ++k) {
      double derived = edges.f[b][0] * std::pow(row.current[k] / row.current[0], g[b]);
      if (k + 1 == kTableTrims.size()) derived = edges.f[b][1];
      if (b == coarse.band) {
        check = std::max(check, std::fabs(derived / row.f[k] - 1));
        derived = row.f[k];
      }
      f[b].push_back(derived);
    }
    bottom.push_back(f[b].front());
    top.push_back(f[b].back());
  }
  for (int b = 0; b < 16; ++b)
    for (size_t k = 0; k < kTableTrims.size(); ++k)
      print(figures, "f_ghz_b" + std::to_string(b) + "_t" + std::to_string(kTableTrims[k]), f[b][k] * 1e-9);
  for (int b = 0; b < 16; ++b) print(figures, "g_b" + std::to_string(b), g[b]);
  for (size_t k = 0; k < kTableTrims.size(); ++k)
    print(figures, "itrim_ua_t" + std::to_string(kTableTrims[k]), row.current[k] * 1e6);

  // range, overlap, LSB and the codes one trim DAC needs
  double g_min = *std::min_element(g.begin(), g.end()), g_max = *std::max_element(g.begin(), g.end());
  double lsb = 0;
  for (int b = 0; b < 16; ++b)
    for (size_t k = 1; k < kTableTrims.size(); ++k)
      lsb = std::max(lsb, 100.0 * (std::pow(f[b][k] / f[b][k - 1], 1.0 / (kTableTrims[k] - kTableTrims[k - 1])) - 1));
  print(figures, "fmin_ghz", bottom.front() * 1e-9);
  print(figures, "fmax_ghz", top.back() * 1e-9);
  print(figures, "overlap_pct", least_overlap_pct(bottom, top));
  print(figures, "g_min", g_min);
  print(figures, "g_max", g_max);
  print(figures, "codes_needed", codes_needed(g_min, g_max));
  print(figures, "lsb_pct", lsb);
  print(figures, "trim_span_pct", 100 * (row.current.back() / row.current.front() - 1));

  // the 4 GHz code, its duty and the trim kick there
  TableCode code = table_code(kTableTrims, {row.f}, kTarget);
  print(figures, "code_band", coarse.band);
  print(figures, "code_trim", code.trim);
  print(figures, "code_rail_margin", std::min(code.trim, 255 - code.trim));
  print(figures, "ckbuf_duty_pct", row.duty);
  double worst = 0;
  for (size_t k = 0; k < row.kicks.size(); ++k) {
    print(figures, "kick_ps_" + std::to_string(kKickSteps[k].first) + "_" + std::to_string(kKickSteps[k].second),
          row.kicks[k] * 1e12);
    worst = std::max(worst, std::fabs(row.kicks[k]));
  }
  print(figures, "kick_ps", worst * 1e12);

  // checks of the method: the inner trims derived against the measured row, the DAC current across bands,
  // and the settling inside every window
  print(figures, "table_check_pct", 100 * check);
  print(figures, "itrim_band_spread_pct", 100 * current_spread);
  print(figures, "settle_drift_pct", 100 * edges.drift);
  print(figures, "cpu_min_chain", child_cpu_minutes() - cpu);
  if (check > 0.02 || current_spread > 0.01 || edges.drift > 0.002)
    throw MeasureError("the chain table's checks failed: the derived trims, the DAC current or the settling");
  return figures;
}

TunePoint chain_tune(const Setup& s, const std::string& cells, double target_hz) {
  double scale = 0.75;
  Table edges = measure_table(s, cells, all_bands(), {0, 255}, "chain_tune", &scale);
  TableCode coarse = table_code({0, 255}, edges.f, target_hz);
  Row row = measure_row(s, cells, coarse.band, target_hz);
  TableCode code = table_code(kTableTrims, {row.f}, target_hz);
  std::cout << "tune_band = " << coarse.band << "\n" << "tune_trim = " << code.trim << "\n";
  return {coarse.band, code.trim, target_hz};
}

TunePoint chain_code(const Setup& s, const std::string& cells, double target_hz) {
  // bands 4, 8 and 12 at mid trim, and ln f through them as a parabola in the band
  double scale = 0.75;
  Table scan = measure_table(s, cells, {4, 8, 12}, {128}, "chain_scan", &scale);
  double y0 = std::log(scan.f[0][0]), y1 = std::log(scan.f[1][0]), y2 = std::log(scan.f[2][0]);
  double a = (y2 - 2 * y1 + y0) / 32, b = (y2 - y0) / 8, c = y1, y = std::log(target_hz);
  double x = a != 0 ? (-b + std::sqrt(std::max(0.0, b * b - 4 * a * (c - y)))) / (2 * a) : (y - c) / b;
  if (std::fabs(a) < 1e-9) x = (y - c) / b;
  double band_real = 8 + x;
  int band = std::clamp(static_cast<int>(std::lround(band_real)), 0, 15);

  // the trim from the band's own step at mid trim, 0.037% a code as the table measures
  double f_band = std::exp(a * (band - 8) * (band - 8) + b * (band - 8) + c);
  int trim = std::clamp(static_cast<int>(std::lround(128 + std::log(target_hz / f_band) / std::log(1.00037))), 16, 239);
  std::cout << "code_band = " << band << "\n" << "code_trim = " << trim << "\n";
  return {band, trim, f_band};
}

SupplySensitivity supply_sensitivity(const Setup& s, const std::string& cells, int band, int trim) {
  double vdd = header_vdd(read_text(s.header));
  std::string tag = "_b" + std::to_string(band) + "_t" + std::to_string(trim);
  double tmax = 1.0 / (kStepsPerCycle * kTarget * 1.12);
  SupplySensitivity out;

  // DC: the supply 1% up and 1% down, each from its own operating point, the filter in
  // The ring's start puts the same small charge on the filtered lines in both runs, so it cancels in the ratio.
  // The period settles within about eight cycles of the reset's release at 0.2 ns
  const double t_dc_from = 2.5e-9, t_dc_to = 5e-9, step = 0.01;
  std::vector<double> f_dc;
  for (double scale : {1 + step, 1 - step}) {
    ChainSegment g{band, trim, 0, t_dc_from, t_dc_to};
    std::string folder = s.dir + "/chain_supply_dc" + (scale > 1 ? std::string("_up") : std::string("_down")) + tag;
    ChainWaves c = run_chain(s, cells, folder, {g}, tmax, 0, 0, 4e-12, true, scale);
    f_dc.push_back(1.0 / fit_period(c.edges, t_dc_from, t_dc_to));
  }
  out.dc = sensitivity_from_pair(f_dc[0], f_dc[1], step);

  // 20 MHz: a 5 mV ripple on the nominal supply, the filter in
  // Fit 0.92 of a ripple period, just above the 0.9 that the fit accepts: the whole period moved S at 20 MHz by
  // less than 0.0005 and S at 1 MHz by 0.003 at tt against it, and cost 5 ns more of the bench's longest run.
  const double t_ripple = 0, t_fit = 3e-9;
  double t_stop = t_fit + 0.92 / kRippleFrequency;
  ChainSegment g{band, trim, 0, t_fit, t_stop};
  ChainWaves c = run_chain(s, cells, s.dir + "/chain_supply" + tag, {g}, tmax, kRippleAmplitude, t_ripple, 4e-12, true);
  Modulation m = fit_modulation(c.edges, t_fit, t_stop, kRippleFrequency, t_ripple);
  if (std::fabs(std::log(m.f0 / kTarget)) > 0.04)
    throw MeasureError("the supply run's code is " + fixed(m.f0 * 1e-9) + " GHz, not near 4 GHz");
  double relative = kRippleAmplitude / vdd;
  out.in_phase = m.in_phase / relative;
  out.quadrature = m.quadrature / relative;
  out.f0 = m.f0;
  out.pole_hz = filter_pole_hz(cells, read_text(s.header));
  auto at_1mhz = sensitivity_between(out.dc, {out.in_phase, out.quadrature}, kRippleFrequency, out.pole_hz, 1e6);
  out.at_1mhz = at_1mhz.real() < 0 ? -std::abs(at_1mhz) : std::abs(at_1mhz);
  return out;
}

double SupplySensitivity::at_ripple() const {
  double magnitude = std::hypot(in_phase, quadrature);
  return in_phase < 0 ? -magnitude : magnitude;
}

double sensitivity_from_pair(double f_up, double f_down, double step) {
  if (!(f_up > 0 && f_down > 0) || !(step > 0 && step < 0.5)) throw MeasureError("the DC supply runs found no frequency");
  return std::log(f_up / f_down) / std::log((1 + step) / (1 - step));
}

std::complex<double> sensitivity_between(double s_dc, std::complex<double> s_measured, double f_measured, double pole_hz,
                                         double f) {
  if (!(pole_hz > 0) || !(f_measured > 0) || !(f > 0)) throw MeasureError("the filter's pole and the frequencies must be positive");
  auto low_pass = [&](double x) { return 1.0 / std::complex<double>(1.0, x / pole_hz); };
  std::complex<double> h = low_pass(f_measured);
  std::complex<double> s_high = (s_measured - s_dc * h) / (1.0 - h);
  return s_high + (s_dc - s_high) * low_pass(f);
}

double spice_number(const std::string& text) {
  static const std::vector<std::pair<std::string, double>> suffixes = {
      {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    throw MeasureError("'" + text + "' is not a number");
  }
  std::string rest = text.substr(used);
  for (auto& ch : rest) ch = static_cast<char>(std::tolower(ch));
  if (rest.empty()) return value;
  for (const auto& [name, scale] : suffixes)
    if (rest == name) return value * scale;
  throw MeasureError("'" + text + "' has an unknown suffix");
}

FilterValues filter_values(const std::string& cells, const std::string& header) {
  // corner scales from the header's .param lines
  std::map<std::string, double> params;
  std::istringstream h(header);
  for (std::string line; std::getline(h, line);) {
    std::istringstream f(line);
    std::string first, item;
    f >> first;
    if (first == ".temp" && f >> item) params["temp"] = spice_number(item);
    if (first != ".param") continue;
    while (f >> item) {
      auto eq = item.find('=');
      if (eq != std::string::npos) params[item.substr(0, eq)] = spice_number(item.substr(eq + 1));
    }
  }
  // a value {number*scale} of a named element of sl_fsdac
  std::map<std::string, double> values;
  std::istringstream in(cells);
  bool inside = false;
  for (std::string line; std::getline(in, line);) {
    std::istringstream f(line);
    std::vector<std::string> w;
    for (std::string x; f >> x;) w.push_back(x);
    if (w.empty()) continue;
    std::string first = w[0];
    for (auto& ch : first) ch = static_cast<char>(std::tolower(ch));
    if (first == ".subckt") inside = w.size() > 1 && w[1] == "sl_fsdac";
    if (first.rfind(".ends", 0) == 0) inside = false;
    if (!inside || w.size() != 4) continue;
    if (first != "rfn" && first != "ccn" && first != "ccn_split") continue;
    std::string v = w[3];
    if (v.size() < 3 || v.front() != '{' || v.back() != '}') throw MeasureError("sl_fsdac " + w[0] + ": value not {number*scale}");
    v = v.substr(1, v.size() - 2);
    auto star = v.find('*');
    double value = spice_number(v.substr(0, star));
    if (star != std::string::npos) {
      std::string scale = v.substr(star + 1);
      if (!params.count(scale)) throw MeasureError("sl_fsdac " + w[0] + ": no corner value of " + scale);
      value *= params[scale];
    }
    values[first] = value;
  }
  for (const char* name : {"rfn", "ccn", "ccn_split"})
    if (!values.count(name)) throw MeasureError(std::string("sl_fsdac has no filter element ") + name);
  if (!params.count("temp")) throw MeasureError("the corner header has no .temp");
  FilterValues out;
  out.r = values["rfn"];
  out.c = values["ccn"] + values["ccn_split"];
  out.kelvin = params["temp"] + 273.15;
  return out;
}

double filter_pole_hz(const std::string& cells, const std::string& header) {
  FilterValues v = filter_values(cells, header);
  return 1.0 / (2 * M_PI * v.r * v.c);
}

}  // namespace sealock
