// sealock-bench noise: random jitter at the 4 GHz code, an estimate from impulse sensitivity and .noise
#include "commands.hpp"
#include "noise.hpp"
#include "part_align.hpp"
#include "part_chain.hpp"
#include "rj_estimate.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

namespace sealock {

namespace {

// The alignment part that measures beta adds sl_div and sl_sampler
const std::vector<std::string> kNoiseCells = {"sl_bias", "sl_trimdac", "sl_fsdac", "sl_ring",
                                              "sl_inj",  "sl_div",     "sl_sampler"};

// Ring nodes in stage order, as the decks name them (n3 is the injected port)
const std::vector<std::string> kRingNodes = {"xring.n1", "xring.n2", "ninj", "xring.n4", "xring.n5"};
const std::vector<std::string> kWaves = {"n1", "n2", "n3", "n4", "n5", "vcn", "vcp", "idd"};
constexpr size_t kHeldWaves = 7;  // the ring nodes and the starve lines, held at each .noise point

// sl_fsdac's starve-line filter: its resistors and the switches at its capacitors' rail plates
const std::set<std::string> kFilterDevices = {"rfn", "rfp", "nswn", "nswn_split", "nswp", "nswp_split"};

// Instances of noise_ring.sp: top-level nets on each cell's ports, in port order
const std::map<std::string, std::vector<std::string>> kRingInstances = {
    {"xring", {"vdd", "0", "vcp", "vcn", "pause", "rst", "ninj", "ckdiv", "ckbuf"}},
    {"xinj", {"vdd", "0", "ref", "inj_en", "vcn", "ninj", "refb"}}};
const std::map<std::string, std::string> kInstanceCell = {
    {"xbias", "sl_bias"}, {"xtrim", "sl_trimdac"}, {"xfsdac", "sl_fsdac"}, {"xring", "sl_ring"}, {"xinj", "sl_inj"}};

constexpr int kWarmCycles = 10;       // the period settles within 1e-4 after about eight cycles
// Steps a 4 GHz cycle. Above about 1.7 ps the runs stop on a time step too small at random times,
// whatever the method or tolerances, so the search runs as fine as the kick run.
constexpr int kStepsPerCycle = 160;
constexpr int kKicksPerNode = 10;
constexpr int kBiasPoints = 48;
constexpr double kKickCharge = 0.1e-15;   // about 25 mV on a ring node of about 4 fF
constexpr double kKickHalfWidth = 1e-12;  // triangle, short beside a 40 ps edge
constexpr double kStepCurrent = 4e-6;     // into VCP and VCN, near 1% in frequency
constexpr double kBandLow = 1e6, kBandHigh = 125e6;

// Kick offsets on one node, in periods from its falling and rising crossings. The sensitivity is near its
// peak from 0.1 period before a crossing to the crossing and gone 0.1 after it; each node is set
// 0.012 apart from the next, so that the five together show the shape finely.
const std::vector<double> kEdgeOffsets = {-0.20, -0.12, -0.05, 0.02, 0.09};
constexpr double kNodeStagger = 0.012;
// Periods between kicks at least; a kick's edges settle within 0.25 period, and the fit leaves out 0.6 of them.
// At 1.5 periods, in an order that alternated the cycle's halves, the kicks took 93 periods at ss_hot; packed by
// kick_schedule at 1.25 they take 64.
constexpr double kKickSlot = 1.25;
constexpr double kKickSettle = 0.6;   // periods of edges left out after each kick

double wrap(double x) { return x - std::floor(x); }

std::string lower(std::string text) {
  for (auto& ch : text) ch = static_cast<char>(std::tolower(ch));
  return text;
}

// One crossing series of a run: a node's rising or falling edges
struct Series {
  int node = 0;
  Edge edge = Edge::falling;
  std::vector<double> t;
};

std::vector<Series> edge_series(const Waveforms& w, double vdd) {
  std::vector<Series> all;
  for (int j = 0; j < 5; ++j)
    for (Edge e : {Edge::falling, Edge::rising})
      all.push_back({j, e, fine_crossings(w.time, w.at(kWaves[j]), vdd / 2, e)});
  return all;
}

// Dense linear least squares by the normal equations
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& y) {
  size_t n = rows.empty() ? 0 : rows[0].size();
  if (rows.size() < n + 1) throw MeasureError("too few edges for the fit");
  std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));
  for (size_t r = 0; r < rows.size(); ++r)
    for (size_t i = 0; i < n; ++i) {
      if (rows[r][i] == 0) continue;
      for (size_t j = 0; j < n; ++j) a[i][j] += rows[r][i] * rows[r][j];
      a[i][n] += rows[r][i] * y[r];
    }
  for (size_t c = 0; c < n; ++c) {
    size_t pivot = c;
    for (size_t r = c + 1; r < n; ++r)
      if (std::fabs(a[r][c]) > std::fabs(a[pivot][c])) pivot = r;
    std::swap(a[c], a[pivot]);
    if (std::fabs(a[c][c]) < 1e-12) throw MeasureError("the edge fit is singular");
    for (size_t r = 0; r < n; ++r) {
      if (r == c) continue;
      double k = a[r][c] / a[c][c];
      for (size_t j = c; j <= n; ++j) a[r][j] -= k * a[c][j];
    }
  }
  std::vector<double> x(n);
  for (size_t i = 0; i < n; ++i) x[i] = a[i][n] / a[i][i];
  return x;
}

// Period and phase of a free-running stretch: every series shares the period, each has its own intercept
struct Timing {
  double period = 0;
  double n3_fall = 0;  // an n3 falling crossing inside the stretch
};

Timing stretch_timing(const std::vector<Series>& series, double t0, double t1) {
  std::vector<std::vector<double>> rows;
  std::vector<double> y;
  double scale = 1e-12, origin = t0;
  double n3_fall = -1;
  for (size_t s = 0; s < series.size(); ++s) {
    int count = 0;
    for (double t : series[s].t) {
      if (t < t0 || t >= t1) continue;
      std::vector<double> row(series.size() + 1, 0.0);
      row[s] = 1;
      row[series.size()] = count++;
      rows.push_back(row);
      y.push_back((t - origin) / scale);
      if (series[s].node == 2 && series[s].edge == Edge::falling && n3_fall < 0) n3_fall = t;
    }
    if (count < 3) throw MeasureError("a free-running stretch has fewer than three edges of a node");
  }
  auto x = least_squares(rows, y);
  return {x[series.size()] * scale, n3_fall};
}

// Free-running run of the fixture at a code, with the kicks and steps of kicks.sp
Waveforms fixture_run(const Setup& s, const std::string& cells, const std::string& folder, int band, int trim,
                      double tstop, double tmax, const std::string& kicks) {
  std::ostringstream p;
  p << ".param band=" << band << " trim=" << trim << "\n.param tstop=" << tstop << " tmax=" << tmax << "\n";
  prepare_folder(s, folder, cells, p.str());
  write_text(folder + "/fixture.sp", read_text(s.root + "/benches/noise_fixture.sp"));
  write_text(folder + "/kicks.sp", kicks.empty() ? "* no kicks\n" : kicks);
  auto r = run_ngspice(folder, s.root + "/benches/noise_isf.sp");
  if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the run in " + folder + " ended before its stop time");
  return read_wrdata(folder + "/waves.txt", kWaves);
}

struct Code {
  int band = 0, trim = 0;
  double f = 0, per_code = 0;
};

// Free-running frequency at one code, short and coarse, for the search
// The guess runs 1.2 to 1.4 times slow at the slow corners. Fitted from 4 to 7 guessed periods after the reset, the
// frequency came within 3e-6 of the fit from 5 to 10 that the runs once took (ss_cold, bands 11 and 12), a hundredth
// of a trim code.
double search_point(const Setup& s, const std::string& cells, int band, int trim, double vdd) {
  double f_guess = 1.5e9 * std::pow(1.07, band);
  double tstop = 0.2e-9 + 7 / f_guess;
  std::string folder = s.dir + "/noise_tune_b" + std::to_string(band) + "_t" + std::to_string(trim);
  auto w = fixture_run(s, cells, folder, band, trim, tstop, 1.0 / (kStepsPerCycle * kTarget), "");
  auto series = edge_series(w, vdd);
  double f = 1.0 / stretch_timing(series, 0.2e-9 + 4 / f_guess, tstop).period;
  std::ostringstream line;
  line << "noise search band " << band << " trim " << trim << ": " << f * 1e-9 << " GHz";
  progress(line.str());
  return f;
}

// Band and trim for the target: guess the band from a middle one at about 7% a band, walk to the pair of
// bands that brackets the target at mid trim, then interpolate the trim in log f
Code search_code(const Setup& s, const std::string& cells, double vdd) {
  std::map<int, double> mid;
  mid[8] = search_point(s, cells, 8, 128, vdd);
  int band = std::clamp(static_cast<int>(std::floor(8 + std::log(kTarget / mid[8]) / std::log(1.07))), 0, 15);
  for (int step = 0; step < 16; ++step) {
    if (!mid.count(band)) mid[band] = search_point(s, cells, band, 128, vdd);
    if (mid[band] > kTarget && band > 0) {
      --band;
      continue;
    }
    if (band == 15) break;
    if (!mid.count(band + 1)) mid[band + 1] = search_point(s, cells, band + 1, 128, vdd);
    if (mid[band + 1] <= kTarget) {
      ++band;
      continue;
    }
    break;
  }
  double top = search_point(s, cells, band, 255, vdd);
  double per_code = std::log(top / mid[band]) / 127.0;
  if (!(per_code > 0)) throw MeasureError("the trim does not raise the frequency");

  // Take the band, or the one above, whose trim lands nearer mid-range
  auto trim_for = [&](int b) { return static_cast<int>(std::lround(128 + std::log(kTarget / mid[b]) / per_code)); };
  int trim = trim_for(band);
  if (band < 15) {
    int above = trim_for(band + 1);
    if (std::abs(above - 128) < std::abs(trim - 128) || trim > 255) {
      ++band;
      trim = above;
    }
  }
  if (trim < 0 || trim > 255) throw MeasureError("no trim code of band " + std::to_string(band) + " reaches the target");
  return {band, trim, 0, per_code};
}

// Kicks: node, planned phase (periods after the n3 fall), actual time
struct Kick {
  int node = 0;
  double t = 0, x = 0, shift = 0;  // shift: fitted edge delay, s
};

// Device lines of each cell: name and its drain, gate, source, bulk (resistors: two nets)
struct Device {
  std::string name;
  std::vector<std::string> nets;
  bool transistor = false;
};

std::map<std::string, std::pair<std::vector<std::string>, std::vector<Device>>> parse_cells(const std::string& text) {
  std::map<std::string, std::pair<std::vector<std::string>, std::vector<Device>>> cells;
  std::istringstream in(text);
  std::string line, current;
  while (std::getline(in, line)) {
    std::istringstream f(line);
    std::string first;
    if (!(f >> first)) continue;
    std::string key = lower(first);
    if (key == ".subckt") {
      f >> current;
      std::string port;
      while (f >> port) cells[current].first.push_back(lower(port));
      continue;
    }
    if (key.rfind(".ends", 0) == 0) {
      current.clear();
      continue;
    }
    if (current.empty()) continue;
    char kind = key[0];
    if (kind != 'n' && kind != 'm' && kind != 'r') continue;
    Device d{key, {}, kind != 'r'};
    std::string net;
    for (int k = 0; k < (d.transistor ? 4 : 2) && f >> net; ++k) d.nets.push_back(lower(net));
    cells[current].second.push_back(d);
  }
  return cells;
}

// The net a device's channel drives among the held ring nodes, found through unheld inner nets
std::map<std::string, int> device_nodes(const std::string& text) {
  auto cells = parse_cells(text);
  std::set<std::string> held = {"vdd", "0", "vcp", "vcn", "ref", "inj_en", "pause", "rst"};
  struct Channel {
    std::string vector, a, b;
  };
  std::vector<Channel> channels;
  for (const auto& [instance, ports] : kRingInstances) {
    auto it = cells.find(kInstanceCell.at(instance));
    if (it == cells.end()) throw MeasureError("no cell " + kInstanceCell.at(instance) + " in the netlist");
    const auto& local_ports = it->second.first;
    if (local_ports.size() != ports.size()) throw MeasureError(instance + ": port count differs from the deck");
    auto top = [&](const std::string& net) {
      for (size_t p = 0; p < local_ports.size(); ++p)
        if (local_ports[p] == net) return ports[p];
      return instance + "." + net;
    };
    for (const auto& d : it->second.second)
      if (d.transistor) channels.push_back({"onoise_n." + instance + "." + d.name, top(d.nets[0]), top(d.nets[2])});
  }
  std::map<std::string, int> owner;
  for (int j = 0; j < 5; ++j) {
    std::set<std::string> reached = {kRingNodes[j]};
    std::vector<std::string> frontier = {kRingNodes[j]};
    while (!frontier.empty()) {
      std::string net = frontier.back();
      frontier.pop_back();
      for (const auto& c : channels) {
        if (c.a != net && c.b != net) continue;
        if (owner.count(c.vector) && owner[c.vector] != j)
          throw MeasureError(c.vector + " drives two ring nodes");
        owner[c.vector] = j;
        std::string other = c.a == net ? c.b : c.a;
        bool ring = std::find(kRingNodes.begin(), kRingNodes.end(), other) != kRingNodes.end();
        if (held.count(other) || ring || reached.count(other)) continue;
        reached.insert(other);
        frontier.push_back(other);
      }
    }
  }
  return owner;
}

// ngspice ascii raw file: every vector by name
std::map<std::string, std::vector<double>> read_raw(const std::string& path) {
  std::istringstream in(read_text(path));
  std::string line;
  std::vector<std::string> names;
  int points = -1, variables = -1;
  while (std::getline(in, line)) {
    if (line.rfind("No. Variables:", 0) == 0) variables = std::stoi(line.substr(14));
    if (line.rfind("No. Points:", 0) == 0) points = std::stoi(line.substr(11));
    if (line.rfind("Variables:", 0) == 0) {
      for (int k = 0; k < variables && std::getline(in, line); ++k) {
        std::istringstream f(line);
        std::string index, name;
        f >> index >> name;
        names.push_back(name);
      }
    }
    if (line.rfind("Values:", 0) == 0) break;
  }
  if (points < 1 || variables < 1 || static_cast<int>(names.size()) != variables)
    throw MeasureError(path + ": not an ascii raw file");
  std::map<std::string, std::vector<double>> out;
  for (int p = 0; p < points; ++p) {
    std::string index;
    if (!(in >> index)) throw MeasureError(path + ": short of values");
    for (int k = 0; k < variables; ++k) {
      double value;
      if (!(in >> value)) throw MeasureError(path + ": an unreadable value");
      if (!out.count(names[k]) || static_cast<int>(out[names[k]].size()) == p) out[names[k]].push_back(value);
    }
  }
  return out;
}

const std::vector<double>& raw_vector(const std::map<std::string, std::vector<double>>& raw, const std::string& name,
                                      size_t length) {
  auto it = raw.find(name);
  if (it == raw.end() || it->second.size() != length) throw MeasureError("noise output lacks " + name);
  return it->second;
}

}  // namespace

std::vector<double> fine_crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge) {
  std::vector<double> out;
  for (size_t i = 2; i + 1 < v.size(); ++i) {
    double a = v[i - 1] - level, b = v[i] - level;
    bool hit = edge == Edge::rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
    if (!hit) continue;
    auto cubic = [&](double x) {
      double sum = 0;
      for (size_t p = i - 2; p <= i + 1; ++p) {
        double term = v[p] - level;
        for (size_t q = i - 2; q <= i + 1; ++q)
          if (q != p) term *= (x - t[q]) / (t[p] - t[q]);
        sum += term;
      }
      return sum;
    };
    double lo = t[i - 1], hi = t[i], f_lo = cubic(lo);
    for (int k = 0; k < 60; ++k) {
      double mid = 0.5 * (lo + hi), f_mid = cubic(mid);
      if ((f_mid < 0) == (f_lo < 0)) {
        lo = mid;
        f_lo = f_mid;
      } else {
        hi = mid;
      }
    }
    out.push_back(0.5 * (lo + hi));
  }
  return out;
}


double periodic_linear(const std::vector<std::pair<double, double>>& samples, double x) {
  if (samples.size() < 2) throw MeasureError("too few samples to interpolate");
  x = wrap(x);
  size_t i = 0;
  while (i < samples.size() && samples[i].first <= x) ++i;
  const auto& a = i == 0 ? samples.back() : samples[i - 1];
  const auto& b = i == samples.size() ? samples.front() : samples[i];
  double span = wrap(b.first - a.first), offset = wrap(x - a.first);
  if (span <= 0) throw MeasureError("two samples share a phase");
  return a.second + (b.second - a.second) * offset / span;
}

std::vector<std::pair<size_t, double>> kick_schedule(const std::vector<double>& phases, double slot) {
  if (phases.empty() || !(slot >= 1)) throw MeasureError("a kick schedule needs phases and a slot of a period or more");
  for (double x : phases)
    if (!(x >= 0 && x < 1)) throw MeasureError("a kick phase lies outside the period");
  std::vector<size_t> left(phases.size());
  for (size_t i = 0; i < left.size(); ++i) left[i] = i;
  // Start from the smallest phase, the ties by index
  auto first = std::min_element(left.begin(), left.end(), [&](size_t a, size_t b) { return phases[a] < phases[b]; });
  std::vector<std::pair<size_t, double>> out = {{*first, phases[*first]}};
  left.erase(first);
  while (!left.empty()) {
    double last = out.back().second;
    // Wait past the slot to each phase, and take the shortest wait
    auto wait = [&](size_t i) { return wrap(phases[i] - phases[out.back().first] - slot); };
    auto next = std::min_element(left.begin(), left.end(), [&](size_t a, size_t b) { return wait(a) < wait(b); });
    out.push_back({*next, last + slot + wait(*next)});
    left.erase(next);
  }
  return out;
}

KickFit fit_kicks(const std::vector<std::vector<double>>& series, const std::vector<double>& kicks, double period,
                  double settle, double t_end) {
  if (kicks.empty() || series.empty() || !(period > 0)) throw MeasureError("nothing to fit the kicks to");
  const double origin = kicks.front(), scale = 1e-12;
  size_t intercepts = series.size(), columns = intercepts + 1 + kicks.size();
  std::vector<std::vector<double>> rows;
  std::vector<double> y;
  std::vector<double> first(series.size(), 0.0);
  for (size_t sr = 0; sr < series.size(); ++sr) {
    bool started = false;
    for (double t : series[sr]) {
      if (t < origin - 2 * period || t >= t_end) continue;
      if (!started) first[sr] = t;
      started = true;
      bool unsettled = false;
      std::vector<double> row(columns, 0.0);
      row[sr] = 1;
      row[intercepts] = std::round((t - first[sr]) / period);
      for (size_t k = 0; k < kicks.size(); ++k) {
        if (t > kicks[k] - 0.02 * period && t < kicks[k] + settle) unsettled = true;
        if (t >= kicks[k] + settle) row[intercepts + 1 + k] = 1;
      }
      if (unsettled) continue;
      rows.push_back(row);
      y.push_back((t - origin) / scale);
    }
    if (!started) throw MeasureError("a series has no edge around the kicks");
  }
  auto x = least_squares(rows, y);
  KickFit fit;
  fit.period = x[intercepts] * scale;
  for (size_t sr = 0; sr < series.size(); ++sr) fit.intercept.push_back(origin + x[sr] * scale);
  for (size_t k = 0; k < kicks.size(); ++k) fit.delay.push_back(x[intercepts + 1 + k] * scale);
  double sum = 0;
  for (size_t r = 0; r < rows.size(); ++r) {
    double model = 0;
    for (size_t c = 0; c < columns; ++c) model += rows[r][c] * x[c];
    sum += (y[r] - model) * (y[r] - model);
  }
  fit.residual = std::sqrt(sum / rows.size()) * scale;
  return fit;
}

int run_noise(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, kNoiseCells);
  double cpu_start = child_cpu_minutes();
  double vdd = header_vdd(read_text(s.header));
  // beta is the corner's own: the transfer curve's slope through its zero on the alignment part's ring at 4 GHz
  double beta = corner_beta(s, cells);

  // Find the 4 GHz code, then check it at the kick run's resolution
  Code code = search_code(s, cells, vdd);
  double tmax = 1.0 / (kStepsPerCycle * kTarget);
  Waveforms clean;
  Timing timing;
  double t_clean = 0;
  for (int attempt = 0;; ++attempt) {
    double tstop = 0.2e-9 + (kWarmCycles + 2) / kTarget * 1.02;
    std::string folder = s.dir + "/noise_check_b" + std::to_string(code.band) + "_t" + std::to_string(code.trim);
    clean = fixture_run(s, cells, folder, code.band, code.trim, tstop, tmax, "");
    auto series = edge_series(clean, vdd);
    timing = stretch_timing(series, 0.2e-9 + (kWarmCycles - 3) / kTarget, tstop);
    code.f = 1.0 / timing.period;
    int refined = static_cast<int>(std::lround(code.trim + std::log(kTarget / code.f) / code.per_code));
    if (std::fabs(code.f / kTarget - 1) < 0.005 || attempt == 1 || refined == code.trim || refined < 0 || refined > 255)
      break;
    code.trim = refined;
  }
  double period = timing.period;
  std::cout << "noise_band = " << code.band << "\n" << "noise_trim = " << code.trim << "\n"
            << "noise_f_ghz = " << code.f * 1e-9 << "\n";
  if (std::fabs(code.f / kTarget - 1) > 0.02) throw MeasureError("the code found is more than 2% from 4 GHz");

  // Reference cycle: the last full cycle of the check run, from an n3 fall
  auto clean_series = edge_series(clean, vdd);
  {
    const auto& n3 = clean_series[4].t;
    if (n3.size() < 3) throw MeasureError("the check run has too few n3 edges");
    t_clean = n3[n3.size() - 2];
  }
  // Core power at the code: the fixture's core supply (bias, DACs, ring, injector) over the last three whole
  // periods of the check run; the loads run from their own supply
  double core_power = 0;
  {
    double t0 = t_clean - 3 * period, sum = 0;
    if (t0 < clean.time.front()) throw MeasureError("the check run is too short for the core's current");
    const auto& idd = clean.at("idd");
    for (size_t i = 1; i < clean.time.size(); ++i) {
      double a = std::max(clean.time[i - 1], t0), b = std::min(clean.time[i], t_clean);
      if (b > a) sum += -0.5 * (idd[i - 1] + idd[i]) * (b - a);
    }
    core_power = vdd * sum / (t_clean - t0);
    if (!(core_power > 0)) throw MeasureError("the core draws no current at the code");
    std::cout << "core_power_mw = " << core_power * 1e3 << "\n";
  }
  std::vector<double> fall_x(5), rise_x(5);
  for (const auto& series : clean_series) {
    double x = -1;
    for (double t : series.t)
      if (t >= t_clean && t < t_clean + period) x = (t - t_clean) / period;
    if (x < 0) throw MeasureError("a node has no edge in the reference cycle");
    (series.edge == Edge::falling ? fall_x : rise_x)[series.node] = x;
  }

  // Kicks at ten phases a node, then the VCP and VCN steps
  std::vector<Kick> kicks;
  for (int j = 0; j < 5; ++j)
    for (double o : kEdgeOffsets) {
      kicks.push_back({j, 0, wrap(fall_x[j] + o + kNodeStagger * (j - 2))});
      kicks.push_back({j, 0, wrap(rise_x[j] + o + kNodeStagger * (j - 2))});
    }
  if (static_cast<int>(kicks.size()) != 5 * kKicksPerNode) throw MeasureError("the kick plan is not ten a node");
  // Pack the kicks a slot apart at least, each next the one that lands soonest
  std::vector<double> planned;
  for (const auto& k : kicks) planned.push_back(k.x);
  std::vector<Kick> ordered;
  double t_first = t_clean + 2 * period;
  for (const auto& [index, at] : kick_schedule(planned, kKickSlot)) {
    ordered.push_back(kicks[index]);
    ordered.back().t = t_first + at * period;
  }
  kicks = ordered;
  std::ostringstream deck;
  deck << "* charge kicks of " << kKickCharge << " C, triangles\n";
  for (size_t k = 0; k < kicks.size(); ++k) {
    double peak = kKickCharge / kKickHalfWidth;
    deck << "Ikick" << k << " 0 " << kRingNodes[kicks[k].node] << " PWL(0 0 " << kicks[k].t - kKickHalfWidth << " 0 "
         << kicks[k].t << " " << peak << " " << kicks[k].t + kKickHalfWidth << " 0)\n";
  }
  double t_kicks_end = kicks.back().t + 2 * period;
  double t_step_p = t_kicks_end + 5 * period, t_step_n = t_step_p + 7 * period;
  double tstop = t_step_n + 7 * period;
  deck << "* current steps into the starve gates for the frequency's sensitivity\n"
       << "Istep_p 0 vcp PWL(0 0 " << t_step_p << " 0 " << t_step_p + 20e-12 << " " << kStepCurrent << ")\n"
       << "Istep_n 0 vcn PWL(0 0 " << t_step_n << " 0 " << t_step_n + 20e-12 << " " << kStepCurrent << ")\n";
  progress("kick run: " + std::to_string(kicks.size()) + " kicks");
  auto w = fixture_run(s, cells, s.dir + "/noise_isf", code.band, code.trim, tstop, tmax, deck.str());
  auto series = edge_series(w, vdd);

  // Fit every edge to a common period, an intercept a series and one delay a kick
  std::vector<std::vector<double>> edges;
  std::vector<double> kick_times;
  for (const auto& sr : series) edges.push_back(sr.t);
  for (const auto& k : kicks) kick_times.push_back(k.t);
  KickFit fit = fit_kicks(edges, kick_times, period, kKickSettle * period, t_kicks_end);
  double accumulated = 0;
  for (size_t k = 0; k < kicks.size(); ++k) {
    kicks[k].shift = fit.delay[k];
    kicks[k].x = wrap((kicks[k].t - fit.intercept[4] - accumulated) / fit.period);  // series 4: n3 falling
    accumulated += kicks[k].shift;
  }
  double residual = fit.residual;
  std::cout << "isf_edge_residual_ps = " << residual * 1e12 << "\n";

  // Each node's sensitivity over the cycle, read between its kicks along straight lines
  std::vector<std::vector<std::pair<double, double>>> isf(5);
  Table isf_table;
  isf_table.columns = {"node", "phase", "h_ps_per_fc"};
  for (const auto& k : kicks) {
    isf[k.node].push_back({k.x, k.shift / kKickCharge});
    isf_table.rows.push_back({static_cast<double>(k.node + 1), k.x, k.shift / kKickCharge * 1e-3});
  }
  for (int j = 0; j < 5; ++j) {
    std::sort(isf[j].begin(), isf[j].end());
    double peak = 0, square = 0;
    for (const auto& [x, h] : isf[j]) peak = std::max(peak, std::fabs(h));
    for (int i = 0; i < kBiasPoints; ++i) {
      double h = periodic_linear(isf[j], static_cast<double>(i) / kBiasPoints);
      square += h * h / kBiasPoints;
    }
    std::cout << "isf_n" << j + 1 << "_peak_ps_per_fc = " << peak * 1e-3 << "\n"
              << "isf_n" << j + 1 << "_rms_ps_per_fc = " << std::sqrt(square) * 1e-3 << "\n";
  }
  std::sort(isf_table.rows.begin(), isf_table.rows.end());
  write_table(s.dir + "/noise_isf.dat", isf_table,
              "impulse sensitivity of each ring node: edge delay per charge into the node, by kicks of " +
                  std::to_string(kKickCharge * 1e15) + " fC\nphase in periods after n3 falls; corner " + s.corner +
                  ", schematic, band " + std::to_string(code.band) + " trim " + std::to_string(code.trim));
  auto h_at = [&](int j, double x) { return periodic_linear(isf[j], x); };

  // Sensitivity of the frequency to VCP and VCN from the steps
  struct Window {
    double lnf, vcn, vcp;
  };
  auto window = [&](double t0, double t1) {
    Timing tw = stretch_timing(series, t0, t1);
    double sum_n = 0, sum_p = 0, span = 0;
    for (size_t i = 1; i < w.time.size(); ++i) {
      if (w.time[i - 1] < t0 || w.time[i] > t1) continue;
      double dt = w.time[i] - w.time[i - 1];
      sum_n += 0.5 * (w.at("vcn")[i] + w.at("vcn")[i - 1]) * dt;
      sum_p += 0.5 * (w.at("vcp")[i] + w.at("vcp")[i - 1]) * dt;
      span += dt;
    }
    return Window{-std::log(tw.period), sum_n / span, sum_p / span};
  };
  Window before = window(t_kicks_end + period, t_step_p);
  Window after_p = window(t_step_p + 3 * period, t_step_n);
  Window after_n = window(t_step_n + 3 * period, tstop);
  double d1f = after_p.lnf - before.lnf, d1n = after_p.vcn - before.vcn, d1p = after_p.vcp - before.vcp;
  double d2f = after_n.lnf - after_p.lnf, d2n = after_n.vcn - after_p.vcn, d2p = after_n.vcp - after_p.vcp;
  double det = d1n * d2p - d1p * d2n;
  if (std::fabs(det) < 1e-12) throw MeasureError("the VCP and VCN steps do not separate");
  double kn = (d1f * d2p - d1p * d2f) / det, kp = (d1n * d2f - d1f * d2n) / det;
  std::cout << "kn_per_v = " << kn << "\n" << "kp_per_v = " << kp << "\n";

  // Ring device noise at bias points of the reference cycle, with the chain held still
  std::ostringstream points;
  points << ".control\n";
  std::vector<double> phase(kBiasPoints);
  for (int i = 0; i < kBiasPoints; ++i) phase[i] = static_cast<double>(i) / kBiasPoints;
  for (size_t c = 0; c < kHeldWaves; ++c) {
    std::string name = c < 5 ? "point_n" + std::to_string(c + 1) : "point_" + kWaves[c];
    // One assignment a value: compose reads "0.004 -0.002" as a difference
    points << "let " << name << " = vector(" << kBiasPoints << ")\n";
    for (int i = 0; i < kBiasPoints; ++i)
      points << "let " << name << "[" << i << "] = " << sample(clean.time, clean.at(kWaves[c]), t_clean + phase[i] * period)
             << "\n";
  }
  points << ".endc\n";
  std::string ring_folder = s.dir + "/noise_ring";
  prepare_folder(s, ring_folder, cells, "");
  write_text(ring_folder + "/points.sp", points.str());
  progress("ring .noise at " + std::to_string(kBiasPoints) + " bias points");
  auto ring_run = run_ngspice(ring_folder, s.root + "/benches/noise_ring.sp");
  if (ring_run.figures["points_done"] != kBiasPoints) throw MeasureError("the ring .noise run stopped early");
  auto owner = device_nodes(cells);
  auto parsed = parse_cells(cells);
  auto device_vectors = [&](const std::vector<std::string>& instances) {
    std::set<std::string> names;
    for (const auto& instance : instances)
      for (const auto& d : parsed[kInstanceCell.at(instance)].second)
        names.insert("onoise_" + std::string(1, d.name[0]) + "." + instance + "." + d.name);
    return names;
  };
  auto ring_vectors = device_vectors({"xring", "xinj"});
  std::map<std::string, CycleSource> sources;
  double unmapped = 0, mapped = 0;
  for (int i = 0; i < kBiasPoints; ++i) {
    auto raw = read_raw(ring_folder + "/point" + std::to_string(i) + ".raw");
    const auto& f = raw_vector(raw, "frequency", 3);
    if (std::fabs(f[0] / 1e6 - 1) > 1e-6 || std::fabs(f[2] / 1e8 - 1) > 1e-6)
      throw MeasureError("the ring .noise run is not at 1 and 100 MHz");
    for (const auto& [name, values] : raw) {
      if (!ring_vectors.count(name)) continue;
      auto it = owner.find(name);
      if (it == owner.end()) {
        unmapped += values[2] * values[2];
        continue;
      }
      const auto& flicker = raw_vector(raw, name + "_1overf", 3);
      auto& source = sources[name];
      source.h.push_back(h_at(it->second, phase[i]));
      source.white.push_back(std::max(0.0, values[2] * values[2] - flicker[2] * flicker[2]));
      source.flicker.push_back(flicker[0] * flicker[0] * f[0]);
      mapped += values[2] * values[2];
    }
  }
  double ring_white = 0, ring_flicker = 0, inj_white = 0;
  std::vector<std::pair<double, std::string>> ring_rank;
  for (const auto& [name, source] : sources) {
    if (static_cast<int>(source.h.size()) != kBiasPoints) throw MeasureError(name + " is missing at some bias point");
    ring_white += isf_white(source);
    ring_flicker += isf_flicker(source);
    ring_rank.push_back({isf_white(source), name.substr(7)});
    if (name.rfind("onoise_n.xinj.", 0) == 0) inj_white += isf_white(source);
  }
  std::sort(ring_rank.rbegin(), ring_rank.rend());
  std::cout << "largest ring sources (white):";
  for (size_t i = 0; i < 4 && i < ring_rank.size(); ++i)
    std::cout << " " << ring_rank[i].second << " " << std::lround(100 * ring_rank[i].first / ring_white) << "%";
  std::cout << "\n";
  std::cout << "ring_devices = " << sources.size() << "\n"
            << "ring_unmapped_pct = " << 100 * unmapped / (mapped + unmapped) << "\n"
            << "ring_white_sy = " << ring_white << "\n"
            << "ring_flicker_sy_1hz = " << ring_flicker << "\n"
            << "injector_share_pct = " << 100 * inj_white / ring_white << "\n";

  // Bias and DAC chain: its noise on VCP and VCN as frequency noise common to every stage
  std::string chain_folder = s.dir + "/noise_chain";
  std::ostringstream chain_params;
  chain_params << ".param band=" << code.band << " trim=" << code.trim << "\n.param kn=" << kn << " kp=" << kp << "\n";
  prepare_folder(s, chain_folder, cells, chain_params.str());
  write_text(chain_folder + "/fixture.sp", read_text(s.root + "/benches/noise_fixture.sp"));
  progress("chain .noise");
  run_ngspice(chain_folder, s.root + "/benches/noise_chain.sp");
  auto chain_raw = read_raw(chain_folder + "/chain.raw");
  const auto& chain_f = chain_raw.at("frequency");
  std::map<std::string, std::vector<double>> by_cell;
  std::vector<double> total(chain_f.size(), 0.0);
  size_t at_10mhz = 0;
  while (at_10mhz + 1 < chain_f.size() && chain_f[at_10mhz] < 10e6) ++at_10mhz;
  std::vector<std::pair<double, std::string>> chain_rank;
  auto devices = device_vectors({"xbias", "xtrim", "xfsdac", "xring", "xinj"});
  for (const auto& [name, values] : chain_raw) {
    if (name.rfind("onoise_", 0) != 0 || name == "onoise_spectrum") continue;
    if (!devices.count(name)) continue;
    std::string instance = name.substr(9, name.find('.', 9) - 9);
    if (instance == "xfsdac" && kFilterDevices.count(name.substr(name.find('.', 9) + 1))) instance = "filter";
    chain_rank.push_back({values[at_10mhz] * values[at_10mhz], name.substr(7)});
    auto& sum = by_cell[instance];
    sum.resize(chain_f.size(), 0.0);
    for (size_t i = 0; i < values.size(); ++i) sum[i] += values[i] * values[i];
  }
  const auto& spectrum = raw_vector(chain_raw, "onoise_spectrum", chain_f.size());
  Spectrum chain{chain_f, {}};
  for (size_t i = 0; i < chain_f.size(); ++i) {
    double cells_sum = 0;
    for (const auto& [instance, sum] : by_cell)
      if (instance != "xring" && instance != "filter") cells_sum += sum[i];
    chain.psd.push_back(cells_sum);
    total[i] = spectrum[i] * spectrum[i];
  }
  check_spectrum(chain, "the chain's frequency noise");
  std::cout << "chain_cells_pct = " << 100 * chain.psd[0] / total[0] << "\n";
  std::sort(chain_rank.rbegin(), chain_rank.rend());
  double filter_at_10mhz = by_cell.count("filter") ? by_cell.at("filter")[at_10mhz] : 0.0;
  std::cout << "largest chain and filter sources at 10 MHz:";
  for (size_t i = 0; i < 4 && i < chain_rank.size(); ++i)
    std::cout << " " << chain_rank[i].second << " "
              << std::lround(100 * chain_rank[i].first / (chain.psd[at_10mhz] + filter_at_10mhz)) << "%";
  std::cout << "\n";

  // The filter's own noise, its resistors and rail-plate switches
  if (!by_cell.count("filter")) throw MeasureError("no noise from the starve-line filter's devices");
  Spectrum filter{chain_f, by_cell["filter"]};
  check_spectrum(filter, "the filter's frequency noise");

  // Each cell of the chain on its own
  std::map<std::string, Spectrum> cell_spectrum;
  for (const std::string instance : {"xbias", "xtrim", "xfsdac"}) {
    if (!by_cell.count(instance)) throw MeasureError("no noise from " + kInstanceCell.at(instance));
    cell_spectrum[instance] = {chain_f, by_cell[instance]};
    check_spectrum(cell_spectrum[instance], "the noise of " + kInstanceCell.at(instance));
  }

  // The filter's kT/C by its closed form, beside its .noise figure
  FilterValues filter_rc = filter_values(cells, read_text(s.header));
  double ktc_estimate = ktc_jitter(kRefPeriod, beta, filter_rc.kelvin, filter_rc.c, kn, kp,
                                   pole_share(1 / (2 * M_PI * filter_rc.r * filter_rc.c), kBandLow, kBandHigh));

  // Shape by the injection and integrate
  double t_ring = 1.0 / code.f;
  auto ring_sy = [&](double f) { return ring_white + ring_flicker / f; };
  auto chain_sy = [&](double f) { return chain.at(f); };
  auto filter_sy = [&](double f) { return filter.at(f); };
  auto total_sy = [&](double f) { return ring_sy(f) + chain.at(f) + filter.at(f); };
  double rj_ring = locked_jitter(ring_sy, beta, kRefPeriod, kBandLow, kBandHigh);
  double rj_chain = locked_jitter(chain_sy, beta, kRefPeriod, kBandLow, kBandHigh);
  double rj_filter = locked_jitter(filter_sy, beta, kRefPeriod, kBandLow, kBandHigh);
  double rj = locked_jitter(total_sy, beta, kRefPeriod, kBandLow, kBandHigh);
  for (const auto& [instance, spectrum] : cell_spectrum) {
    auto cell_sy = [&](double f) { return spectrum.at(f); };
    std::cout << "rj_" << kInstanceCell.at(instance) << "_ps = "
              << locked_jitter(cell_sy, beta, kRefPeriod, kBandLow, kBandHigh) * 1e12 << "\n";
  }
  std::cout << "jitter_sigma_ps = " << std::sqrt(ring_white * t_ring / 2) * 1e12 << "\n"
            << "freq_noise_psd = " << chain.at(kBandLow) << "\n"
            << "pn_free_1mhz_dbc = " << phase_noise_dbc(total_sy(1e6) / std::pow(2 * M_PI * 1e6, 2), code.f) << "\n"
            << "rj_ring_ps = " << rj_ring * 1e12 << "\n"
            << "rj_chain_ps = " << rj_chain * 1e12 << "\n"
            << "rj_filter_ps = " << rj_filter * 1e12 << "\n"
            << "rj_filter_ktc_estimate_ps = " << ktc_estimate * 1e12 << "\n"
            << "rj_ps = " << rj * 1e12 << "\n"
            << "fom_db = " << 10 * std::log10(rj * rj * core_power / 1e-3) << "\n"
            << "core power from the check run's core supply current at the code, rj_ps over 1 to 125 MHz\n"
            << "random jitter, 1 to 125 MHz, is an estimate from the ring's impulse sensitivity and .noise (schematic, corner "
            << s.corner << ")\n";

  Table table;
  table.columns = {"f_hz",          "ring_free_dbc",   "chain_free_dbc",  "ring_locked_dbc", "chain_locked_dbc",
                   "bias_locked_dbc", "trim_locked_dbc", "band_locked_dbc", "total_locked_dbc", "filter_locked_dbc"};
  for (int i = 0; i <= 40; ++i) {
    double f = kBandLow * std::pow(kBandHigh / kBandLow, i / 40.0);
    double free = 1.0 / std::pow(2 * M_PI * f, 2), shape = injection_shaping(f, beta, kRefPeriod);
    auto locked = [&](const std::function<double(double)>& s_y) {
      return phase_noise_dbc(increment_psd(s_y, f, kRefPeriod) * shape, code.f);
    };
    auto cell = [&](const std::string& instance) {
      return locked([&](double g) { return cell_spectrum.at(instance).at(g); });
    };
    table.rows.push_back({f, phase_noise_dbc(ring_sy(f) * free, code.f), phase_noise_dbc(chain_sy(f) * free, code.f),
                          locked(ring_sy), locked(chain_sy), cell("xbias"), cell("xtrim"), cell("xfsdac"),
                          locked(total_sy), locked(filter_sy)});
  }
  std::ostringstream comment;
  comment << "phase noise by source at " << code.f * 1e-9 << " GHz, free-running and injected (beta " << beta
          << "), an estimate\ncorner " << s.corner << ", schematic; rj_ps " << rj * 1e12;
  write_table(s.dir + "/noise.dat", table, comment.str());
  std::cout << "cpu_min = " << child_cpu_minutes() - cpu_start << "\n";
  return 0;
}

}  // namespace sealock
