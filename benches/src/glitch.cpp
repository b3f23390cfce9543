// sealock-bench glitch: PAUSE and RETAIN moved at 16 phases of the ring's clock, and a 1 us pause
#include "glitch.hpp"
#include "commands.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

namespace sealock {

RuntReport find_runts(const std::vector<double>& time, const std::vector<double>& v, double vdd, double period,
                      double fraction, double t0, double t1) {
  if (time.size() != v.size()) throw MeasureError("runt check: time and value lengths differ");
  if (time.size() < 2) throw MeasureError("runt check: no waveform");
  if (!(vdd > 0) || !(period > 0) || !(fraction > 0 && fraction < 1) || !(t1 > t0))
    throw MeasureError("runt check: supply, period, fraction or window out of range");
  for (size_t i = 0; i < v.size(); ++i) {
    if (!std::isfinite(time[i]) || !std::isfinite(v[i])) throw MeasureError("runt check: a sample is not a number");
    if (i > 0 && time[i] < time[i - 1]) throw MeasureError("runt check: time goes backwards");
  }
  if (time.front() > t0 || time.back() < t1) throw MeasureError("runt check: the window reaches past the run");

  const double mid = vdd / 2, low = vdd / 4, high = 3 * vdd / 4;
  RuntReport report;
  auto at = [&](size_t i) { return v[i]; };

  // Start in the state of the first sample inside the window
  size_t first = 0;
  while (first < time.size() && time[first] < t0) ++first;
  if (first == time.size()) throw MeasureError("runt check: no sample inside the window");
  bool is_high = at(first) >= mid;
  bool excursion = false;
  double excursion_start = 0, last_crossing = -1;
  bool last_rising = false;

  for (size_t i = first + 1; i < time.size() && time[i - 1] <= t1; ++i) {
    double a = at(i - 1), b = at(i);
    auto cross = [&](double level) { return time[i - 1] + (time[i] - time[i - 1]) * (level - a) / (b - a); };

    // Mark an excursion from the rail the output rests at
    double rail_exit = is_high ? high : low;
    bool leaves = is_high ? (a >= rail_exit && b < rail_exit) : (a <= rail_exit && b > rail_exit);
    if (leaves && !excursion) {
      excursion = true;
      excursion_start = cross(rail_exit);
    }

    // A mid-supply crossing ends a pulse
    bool crosses = is_high ? (a >= mid && b < mid) : (a < mid && b >= mid);
    if (crosses) {
      double t = cross(mid);
      if (last_crossing >= 0 && t <= t1) {
        double width = t - last_crossing;
        ++report.pulses;
        if (report.shortest == 0 || width < report.shortest) report.shortest = width;
        if (width < fraction * period) report.runts.push_back({last_crossing, width, last_rising});
      }
      last_crossing = t;
      last_rising = !is_high;
      is_high = !is_high;
      excursion = false;
      continue;
    }

    // An excursion that turns back to its rail is a runt of its own
    bool returns = is_high ? (a < rail_exit && b >= rail_exit) : (a > rail_exit && b <= rail_exit);
    if (excursion && returns) {
      report.runts.push_back({excursion_start, 0.0, !is_high});
      excursion = false;
    }
  }
  return report;
}

double median_period(const std::vector<double>& rising) {
  if (rising.size() < 3) throw MeasureError("too few rising edges for a period");
  std::vector<double> d;
  for (size_t i = 1; i < rising.size(); ++i) d.push_back(rising[i] - rising[i - 1]);
  std::nth_element(d.begin(), d.begin() + d.size() / 2, d.end());
  return d[d.size() / 2];
}

double phase_after(const std::vector<double>& rising, double period, double t) {
  auto it = std::upper_bound(rising.begin(), rising.end(), t);
  if (it == rising.begin()) throw MeasureError("no clock edge before the event");
  double phase = (t - *(it - 1)) / period;
  if (phase < 0 || phase > 1.5) throw MeasureError("the clock stopped before the event");
  return std::min(phase, 1.0);
}

std::map<std::string, double> raw_last_point(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw MeasureError("cannot read " + path);
  std::string line;
  int variables = -1, points = -1;
  std::vector<std::string> names;
  std::vector<bool> keep;
  while (std::getline(in, line)) {
    if (line.rfind("No. Variables:", 0) == 0) variables = std::stoi(line.substr(14));
    else if (line.rfind("No. Points:", 0) == 0) points = std::stoi(line.substr(11));
    else if (line.rfind("Variables:", 0) == 0) {
      if (variables <= 0) throw MeasureError(path + ": no variable count");
      for (int k = 0; k < variables; ++k) {
        if (!std::getline(in, line)) throw MeasureError(path + ": variable list cut short");
        std::istringstream f(line);
        int index;
        std::string name, type;
        if (!(f >> index >> name >> type) || index != k) throw MeasureError(path + ": unreadable variable line");
        names.push_back(name);
        keep.push_back(type == "voltage" && name.find('#') == std::string::npos);
      }
    } else if (line.rfind("Values:", 0) == 0) {
      break;
    }
  }
  if (names.empty() || points <= 0) throw MeasureError(path + ": no data");
  std::vector<double> last(names.size());
  int seen = 0;
  std::string token;
  while (in >> token) {
    // Each point: its index, then one value a variable
    for (size_t k = 0; k < names.size(); ++k) {
      if (!(in >> token)) throw MeasureError(path + ": point cut short");
      char* end = nullptr;
      double value = std::strtod(token.c_str(), &end);
      if (*end != '\0' || !std::isfinite(value)) throw MeasureError(path + ": unreadable value " + token);
      last[k] = value;
    }
    ++seen;
  }
  if (seen != points) throw MeasureError(path + ": expected " + std::to_string(points) + " points, read " +
                                         std::to_string(seen));
  std::map<std::string, double> out;
  for (size_t k = 1; k < names.size(); ++k)
    if (keep[k]) {
      std::string n = names[k];
      if (n.size() > 3 && n.rfind("v(", 0) == 0 && n.back() == ')') n = n.substr(2, n.size() - 3);
      out[n] = last[k];
    }
  if (out.empty()) throw MeasureError(path + ": no node voltage");
  return out;
}

namespace {

constexpr int kPhases = 16;
constexpr double kRuntFraction = 0.4;
constexpr double kEdge = 15e-12;
// The ring's runs take steps of at most 1.5 ps, 146 a period at 4.5 GHz; at 2 ps the 2.5 GHz run stopped on
// 'timestep too small' as the ring started (tt), so a run that stops is run again at the 1 ps step
constexpr double kStep = 1.5e-12;
constexpr double kSafeStep = 1e-12;

// A pin's PWL source: the pin starts high when `start` and toggles at each time
std::string pin_input(const std::string& name, const std::string& node, double vdd, bool start,
                      const std::vector<double>& toggles) {
  std::ostringstream w;
  w << std::setprecision(12);
  double level = start ? vdd : 0;
  w << "V" << name << " " << node << " 0 PWL(0 " << level;
  for (double t : toggles) {
    w << "\n+ " << t - kEdge / 2 << " " << level;
    level = vdd - level;
    w << " " << t + kEdge / 2 << " " << level;
  }
  w << ")\n";
  return w.str();
}

std::string params(double tstop, double tmax, double tstart = 0, int handoff = 0) {
  std::ostringstream w;
  w << std::setprecision(12) << ".param tstep=1p tstop=" << tstop << " tstart=" << tstart << " tmax=" << tmax
    << " handoff=" << handoff << "\n"
    << ".csparam tstep={tstep}\n.csparam tstop={tstop}\n.csparam tstart={tstart}\n.csparam tmax={tmax}\n"
    << ".csparam handoff={handoff}\n";
  return w.str();
}

RunResult run_deck(const Setup& s, const std::string& folder, const std::string& cells, const std::string& deck,
                   const std::string& stimulus, double tstop, double tmax, double tstart = 0, int handoff = 0) {
  prepare_folder(s, folder, cells, params(tstop, tmax, tstart, handoff));
  write_text(folder + "/stimulus.sp", stimulus);
  double cpu = child_cpu_minutes();
  std::string failure;
  RunResult r;
  try {
    r = run_ngspice(folder, s.root + "/benches/" + deck);
    if (!r.figures.count("t_end") || r.figures["t_end"] < tstop * 0.9999)
      failure = "the run in " + folder + " ended before its stop time";
  } catch (const MeasureError& e) {
    failure = e.what();
  }
  std::ostringstream line;
  line << folder.substr(folder.find_last_of('/') + 1) << ": " << std::setprecision(3)
       << 60 * (child_cpu_minutes() - cpu) << " CPU s at steps of " << tmax * 1e12 << " ps";
  progress(line.str());
  if (failure.empty()) return r;

  // Run a stopped ring run again at the 1 ps step; a run that stops there, or a long-step pause, fails the bench
  if (tmax != kStep) throw MeasureError(failure);
  progress(failure + "; running it again at " + std::to_string(kSafeStep * 1e12) + " ps");
  return run_deck(s, folder, cells, deck, stimulus, tstop, kSafeStep, tstart, handoff);
}

struct Bias {
  double vcp = 0, vcn = 0, period = 0;
};

// The band DAC's VCP and VCN against a bench current at band 8, from a DC sweep
struct BiasCurve {
  std::vector<double> current, vcp, vcn;
  Bias at(double i) const {
    if (i < current.front() || i > current.back()) throw MeasureError("a ring current outside the bias sweep");
    Bias b;
    b.vcp = sample(current, vcp, i);
    b.vcn = sample(current, vcn, i);
    return b;
  }
};

BiasCurve bias_curve(const Setup& s, const std::string& cells) {
  std::string folder = s.dir + "/glitch_bias";
  prepare_folder(s, folder, cells, "");
  run_ngspice(folder, s.root + "/benches/glitch_bias.sp");
  auto sweep = read_wrdata(folder + "/bias.txt", {"vcp", "vcn"});
  BiasCurve c{sweep.time, sweep.at("vcp"), sweep.at("vcn")};
  if (c.current.size() < 10) throw MeasureError("the bias sweep is cut short");
  return c;
}

std::string bias_sources(const Bias& b) {
  std::ostringstream w;
  w << std::setprecision(12) << "* ring bias at the setting, from the band DAC's sweep\n"
    << "Vcp vcp 0 " << b.vcp << "\nVcn vcn 0 " << b.vcn << "\n";
  return w.str();
}

// The ring's period on the held bias, RETAIN high
double ring_period(const Setup& s, const std::string& cells, double vdd, const Bias& b, const std::string& name) {
  double tstop = 2.1e-9;
  std::string stimulus = bias_sources(b) + pin_input("rstin", "rstin", vdd, true, {0.3e-9}) +
                         pin_input("pausein", "pausein", vdd, false, {}) +
                         pin_input("retainin", "retainin", vdd, true, {});
  std::string folder = s.dir + "/glitch_period_" + name;
  run_deck(s, folder, cells, "glitch.sp", stimulus, tstop, kStep);
  auto wave = read_wrdata(folder + "/glitch.txt", {"ckbuf", "ckout", "retain", "pause", "vcp", "vcn", "en"});
  auto rising = crossings(wave.time, wave.at("ckbuf"), vdd / 2, Edge::rising);
  std::vector<double> settled;
  for (double t : rising)
    if (t > 0.7e-9) settled.push_back(t);
  if (settled.size() < 3) throw MeasureError("the ring did not run at the " + name + " setting");
  return (settled.back() - settled.front()) / (settled.size() - 1);
}

struct Case {
  std::string signal;     // retain, pause or the long pause's lane
  std::string setting;    // 2g5, 4g5
  int index = 0;          // planned phase in sixteenths
  double start = 0, end = 0;
  double phase_on = -1, phase_off = -1;  // measured, in sixteenths
  int runts = 0, held = 0;
};

void attribute(const RuntReport& report, std::vector<Case>& cases, int& unassigned) {
  for (const auto& r : report.runts) {
    bool found = false;
    for (auto& c : cases)
      if (r.time >= c.start && r.time < c.end) {
        ++c.runts;
        found = true;
        break;
      }
    if (!found) ++unassigned;
    std::ostringstream line;
    line << "runt at " << r.time * 1e9 << " ns: " << (r.high ? "high" : "low") << ", width " << r.width * 1e12
         << " ps";
    progress(line.str());
  }
}

int count_between(const std::vector<double>& edges, double from, double to) {
  return static_cast<int>(std::count_if(edges.begin(), edges.end(), [&](double t) { return t > from && t < to; }));
}

// RETAIN and then PAUSE moved at 16 phases each, on the ring at one setting
std::vector<Case> phase_run(const Setup& s, const std::string& cells, double vdd, const Bias& b, double period,
                            const std::string& name, int& runts_outside) {
  const double t_rst = 0.3e-9, pause_dwell = 1.6 * period;
  std::vector<double> retain_toggles, pause_toggles;
  std::vector<Case> cases;

  // RETAIN released, asserted 3 periods later once the release has reached CKOUT, and released again 2
  // periods after that; each pair a sixteenth later in the ring's cycle
  double t = t_rst + 3 * period;
  for (int k = 0; k < kPhases; ++k) {
    Case c{"retain", name, k, t, 0};
    retain_toggles.push_back(t);
    retain_toggles.push_back(t + 3 * period);
    t += 5 * period + period / kPhases;
    c.end = t;
    cases.push_back(c);
  }

  // RETAIN stays low; PAUSE held for 1.6 periods, then released. The ring restarts with a fixed delay, so
  // each pause placed a sixteenth later after the resume before it falls a sixteenth later in the cycle.
  retain_toggles.push_back(t);
  t += 3 * period;
  pause_toggles.push_back(t);
  pause_toggles.push_back(t + pause_dwell);
  double resume = t + pause_dwell;
  for (int k = 0; k < kPhases; ++k) {
    double on = resume + period + k * period / kPhases;
    Case c{"pause", name, k, on, 0};
    pause_toggles.push_back(on);
    pause_toggles.push_back(on + pause_dwell);
    resume = on + pause_dwell;
    c.end = resume + period;
    cases.push_back(c);
  }
  double tstop = resume + 2 * period;

  std::string stimulus = bias_sources(b) + pin_input("rstin", "rstin", vdd, true, {t_rst}) +
                         pin_input("pausein", "pausein", vdd, false, pause_toggles) +
                         pin_input("retainin", "retainin", vdd, true, retain_toggles);
  std::string folder = s.dir + "/glitch_phases_" + name;
  progress("phases at " + name + ": " + std::to_string(tstop * 1e9) + " ns");
  run_deck(s, folder, cells, "glitch.sp", stimulus, tstop, kStep);

  auto wave = read_wrdata(folder + "/glitch.txt", {"ckbuf", "ckout", "retain", "pause", "vcp", "vcn", "en"});
  auto ck = crossings(wave.time, wave.at("ckbuf"), vdd / 2, Edge::rising);
  auto out = crossings(wave.time, wave.at("ckout"), vdd / 2, Edge::rising);
  auto retain_up = crossings(wave.time, wave.at("retain"), vdd / 2, Edge::rising);
  auto retain_down = crossings(wave.time, wave.at("retain"), vdd / 2, Edge::falling);
  auto pause_up = crossings(wave.time, wave.at("pause"), vdd / 2, Edge::rising);
  auto pause_down = crossings(wave.time, wave.at("pause"), vdd / 2, Edge::falling);
  if (retain_down.size() != kPhases + 1 || retain_up.size() != kPhases || pause_up.size() != kPhases + 1 ||
      pause_down.size() != kPhases + 1)
    throw MeasureError("the pins of " + folder + " did not move as scheduled");
  double measured = median_period(ck);
  if (std::fabs(measured / period - 1) > 0.01) throw MeasureError("the ring's period moved in " + folder);

  for (int k = 0; k < kPhases; ++k) {
    Case& r = cases[k];
    r.phase_off = kPhases * phase_after(ck, measured, retain_down[k]);
    r.phase_on = kPhases * phase_after(ck, measured, retain_up[k]);
    // Held: no rising edge from two periods after RETAIN rises until it falls again (the next case's start)
    r.held = count_between(out, retain_up[k] + 2 * measured, retain_down[k + 1]);
    Case& p = cases[kPhases + k];
    p.phase_on = kPhases * phase_after(ck, measured, pause_up[k + 1]);
    // Paused: no rising edge from 1.4 periods after PAUSE rises until it falls (the ring takes PAUSE while n1
    // is low, so its last edge can come more than a period late)
    p.held = count_between(out, pause_up[k + 1] + 1.4 * measured, pause_down[k + 1]);
  }

  auto report = find_runts(wave.time, wave.at("ckout"), vdd, measured, kRuntFraction, wave.time.front(),
                           wave.time.back());
  attribute(report, cases, runts_outside);

  // The enable must stand still while CKIN is high: from CKIN's rise through mid-supply until its fall
  // reaches three quarters of the supply, where the latch's PMOS is still off
  auto ck_fall = crossings(wave.time, wave.at("ckbuf"), 0.75 * vdd, Edge::falling);
  const auto& en = wave.at("en");
  double enable_move = 0;
  for (double rise : ck) {
    auto fall = std::upper_bound(ck_fall.begin(), ck_fall.end(), rise);
    if (fall == ck_fall.end()) break;
    double at_rise = sample(wave.time, en, rise);
    for (size_t i = 0; i < wave.time.size(); ++i)
      if (wave.time[i] > rise && wave.time[i] < *fall) enable_move = std::max(enable_move, std::fabs(en[i] - at_rise));
  }
  std::cout << "enable_move_mv_" << name << " = " << enable_move * 1e3 << "\n";
  // RETAIN is high from the start, but the second flop and the latch keep their solved state until CKIN runs
  std::cout << "startup_edges_" << name << " = " << count_between(out, 0, retain_down[0]) << "\n";
  std::cout << "period_ps_" << name << " = " << measured * 1e12 << "\n"
            << "shortest_pulse_pct_" << name << " = " << 100 * report.shortest / measured << "\n";
  return cases;
}

std::string held_state(const std::map<std::string, double>& nodes) {
  std::ostringstream w;
  w << std::setprecision(12) << "* state handed on from the leg before\n";
  for (const auto& [name, value] : nodes) w << ".ic v(" << name << ")=" << value << "\n";
  return w.str();
}

// One microsecond of pause at the 4.5 GHz setting, on a lane held by RETAIN and on one passing the clock, each
// in three legs handed on by their end state: run and pause, the pause itself with long steps, then the resume
Case long_pause(const Setup& s, const std::string& cells, double vdd, const Bias& b, double period, bool held,
                double& peak, double& drift) {
  const double t_rst = 0.3e-9, t_release = 0.5e-9;
  double t_hold = t_release + 3 * period, t_pause = t_release + 6 * period;
  std::string lane = held ? "held" : "passing";
  std::vector<double> retain_toggles = {t_release};
  if (held) retain_toggles.push_back(t_hold);
  const std::vector<std::string> columns = {"ckbuf", "ckout", "retain", "pause", "vcp", "vcn", "en"};

  // Leg 1: RETAIN released (and asserted again on the held lane), then PAUSE; ends 2.5 periods into the pause
  double stop1 = t_pause + 2.5 * period;
  std::string stim1 = bias_sources(b) + pin_input("rstin", "rstin", vdd, true, {t_rst}) +
                      pin_input("pausein", "pausein", vdd, false, {t_pause}) +
                      pin_input("retainin", "retainin", vdd, true, retain_toggles);
  std::string leg1 = s.dir + "/glitch_pause_" + lane + "_run";
  run_deck(s, leg1, cells, "glitch.sp", stim1, stop1, kStep, stop1 - 20e-12, 1);
  auto before = raw_last_point(leg1 + "/state.raw");

  // Leg 2: the pause, pins still; leakage moves nothing faster than a nanosecond step resolves
  const double length = 1e-6;
  std::string pins = pin_input("rstin", "rstin", vdd, false, {}) + pin_input("pausein", "pausein", vdd, true, {}) +
                     pin_input("retainin", "retainin", vdd, held, {});
  std::string leg2 = s.dir + "/glitch_pause_" + lane + "_hold";
  run_deck(s, leg2, cells, "glitch.sp", bias_sources(b) + pins + held_state(before), length, 1e-9, 0, 1);
  auto after = raw_last_point(leg2 + "/state.raw");
  auto still = read_wrdata(leg2 + "/glitch.txt", columns);
  for (const auto& node : {"ckout", "ckbuf"})
    for (double v : still.at(node)) peak = std::max(peak, v);

  // Drift of the retain gate's stored state (the series nodes of its NOR and NAND float by design)
  const std::set<std::string> state = {"s1", "q1b", "s2", "q2b", "l3", "en"};
  std::string worst;
  double largest = -1;
  for (const auto& [name, v] : before) {
    if (name.rfind("xretain.", 0) != 0 || !state.count(name.substr(8))) continue;
    auto it = after.find(name);
    if (it == after.end()) throw MeasureError("node " + name + " missing after the pause");
    if (std::fabs(it->second - v) > largest) {
      largest = std::fabs(it->second - v);
      worst = name;
    }
  }
  if (worst.empty()) throw MeasureError("no retain gate state node in the handed-on state");
  drift = std::max(drift, largest);
  progress("largest drift of the " + lane + " lane's stored state over the pause: " + worst);

  // Leg 3: resume; the held lane is released four periods later
  double t_resume = 0.05e-9, t_free = t_resume + 4 * period, stop3 = t_free + 5 * period;
  std::string stim3 = bias_sources(b) + pin_input("rstin", "rstin", vdd, false, {}) +
                      pin_input("pausein", "pausein", vdd, true, {t_resume}) +
                      pin_input("retainin", "retainin", vdd, held, held ? std::vector<double>{t_free}
                                                                          : std::vector<double>{}) +
                      held_state(after);
  std::string leg3 = s.dir + "/glitch_pause_" + lane + "_resume";
  run_deck(s, leg3, cells, "glitch.sp", stim3, stop3, kStep);
  auto wave = read_wrdata(leg3 + "/glitch.txt", columns);

  auto ck = crossings(wave.time, wave.at("ckbuf"), vdd / 2, Edge::rising);
  auto rising = crossings(wave.time, wave.at("ckout"), vdd / 2, Edge::rising);
  double measured = median_period(ck);
  Case c{"pause_1us_" + lane, "4g5", 0, 0, wave.time.back()};
  auto report = find_runts(wave.time, wave.at("ckout"), vdd, measured, kRuntFraction, wave.time.front(),
                           wave.time.back());
  c.runts = static_cast<int>(report.runts.size());
  for (const auto& r : report.runts) {
    std::ostringstream line;
    line << "runt after the long pause, " << lane << " lane, at " << r.time * 1e9 << " ns";
    progress(line.str());
  }
  if (held) {
    auto free_edge = crossings(wave.time, wave.at("retain"), vdd / 2, Edge::falling);
    if (free_edge.size() != 1) throw MeasureError("the held lane's RETAIN did not fall once");
    c.held = count_between(rising, 0, free_edge[0]);
    if (count_between(rising, free_edge[0], wave.time.back()) < 2)
      throw MeasureError("the held lane passed no clock once released");
  } else if (count_between(rising, 0, wave.time.back()) < 6) {
    throw MeasureError("the passing lane did not restart after the pause");
  }
  return c;
}

}  // namespace

int run_glitch(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells, {"sl_fsdac", "sl_ring", "sl_retain"});
  double cpu_start = child_cpu_minutes();
  double vdd = header_vdd(read_text(s.header));

  // Find each setting's current on the band DAC's curve: start from g = 0.9 about 3.4 GHz at 100 uA, and
  // correct until the ring runs within 3% of the target
  BiasCurve curve = bias_curve(s, cells);
  std::vector<Case> cases;
  int runts_outside = 0;
  Bias fast;
  double fast_period = 0;
  double scale = 1;
  for (const auto& [name, target] : std::vector<std::pair<std::string, double>>{{"2g5", 2.5e9}, {"4g5", 4.5e9}}) {
    double first = 100e-6 * std::pow(target / 3.4e9, 1 / 0.9), current = first * scale, period = 0;
    Bias b;
    for (int pass = 0;; ++pass) {
      current = std::clamp(current, curve.current.front(), curve.current.back());
      b = curve.at(current);
      period = ring_period(s, cells, vdd, b, name + "_" + std::to_string(pass));
      std::ostringstream line;
      line << "setting " << name << ": " << current * 1e6 << " uA, VCP " << b.vcp << " V, VCN " << b.vcn
           << " V, " << 1e-9 / period << " GHz";
      progress(line.str());
      if (std::fabs(1 / (period * target) - 1) < 0.03) break;
      if (pass == 3) throw MeasureError("no current on the bias curve runs the ring at " + name);
      current *= std::pow(target * period, 1 / 0.9);
    }
    scale = current / first;
    std::cout << "f_ghz_" << name << " = " << 1e-9 / period << "\n";
    auto run = phase_run(s, cells, vdd, b, period, name, runts_outside);
    cases.insert(cases.end(), run.begin(), run.end());
    fast = b;
    fast_period = period;
  }
  double peak = 0, drift = 0;
  for (bool held : {true, false}) cases.push_back(long_pause(s, cells, vdd, fast, fast_period, held, peak, drift));
  std::cout << "pause_peak_mv = " << peak * 1e3 << "\n"
            << "pause_drift_mv = " << drift * 1e3 << "\n";

  // Print every case, then the totals
  int runts = runts_outside, held = 0;
  std::map<std::string, std::vector<double>> phases;
  for (const auto& c : cases) {
    std::ostringstream line;
    line << std::fixed << std::setprecision(2) << "case " << c.signal << " " << c.setting << " " << c.index;
    if (c.phase_on >= 0) line << " phase_on " << c.phase_on;
    if (c.phase_off >= 0) line << " phase_off " << c.phase_off;
    line << ": runts " << c.runts << ", edges while held " << c.held;
    std::cout << line.str() << "\n";
    runts += c.runts;
    held += c.held;
    if (c.phase_on >= 0) phases[c.signal + "_" + c.setting].push_back(c.phase_on);
  }

  // The widest gap between neighbouring phases of one signal at one setting, around the cycle: 1 when the
  // 16 cases fall a sixteenth apart
  double widest = 0;
  for (auto& [key, list] : phases) {
    std::sort(list.begin(), list.end());
    for (size_t k = 0; k < list.size(); ++k) {
      double gap = k + 1 < list.size() ? list[k + 1] - list[k] : list.front() + kPhases - list.back();
      widest = std::max(widest, gap);
    }
  }
  std::cout << "runts_outside_cases = " << runts_outside << "\n"
            << "phase_gap_max_sixteenths = " << widest << "\n"
            << "held_edges = " << held << "\n"
            << "cases = " << cases.size() << "\n"
            << "runt_pulses = " << runts << "\n"
            << "cpu_min = " << child_cpu_minutes() - cpu_start << "\n"
            << "corner " << s.corner << "\n";
  if (held > 0) throw MeasureError("CKOUT passed a clock edge while held or paused");
  return 0;
}

}  // namespace sealock
