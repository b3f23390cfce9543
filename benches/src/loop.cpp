// sealock-bench loop: the whole transistor loop with sl_ctrl through d_cosim
#include "commands.hpp"
#include "loop_fit.hpp"
#include "tune.hpp"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <regex>
#include <sstream>

namespace sealock {

namespace {

// REF as a PWL: 50% duty, 15 ps edges, first rise at 1 ns, every edge from step_cycle on delayed by step
std::string ref_source(double vdd, int cycles, int step_cycle, double step) {
  std::ostringstream w;
  w << "Vrefsrc refsrc 0 PWL(0 0";
  const double edge = 15e-12;
  for (int k = 0; k < cycles; ++k) {
    double t = 1e-9 + k * kRefPeriod + (k >= step_cycle ? step : 0.0);
    w << "\n+ " << t << " 0 " << t + edge << " " << vdd << " " << t + kRefPeriod / 2 << " " << vdd << " "
      << t + kRefPeriod / 2 + edge << " 0";
  }
  w << ")\n";
  return w.str();
}

// The logic's bridges and d_cosim instance, in the port order of the shim's generated outputs.h;
// the divider stand-in's counter rides along when asked
std::string logic_deck(const std::string& outputs_h, bool stand_in_div, const std::map<std::string, int>& preset) {
  std::map<std::string, std::vector<std::string>> ports;
  ports["codes"] = {};
  for (int k = 15; k >= 1; --k) ports["codes"].push_back("f" + std::to_string(k));
  for (int k = 7; k >= 0; --k) ports["codes"].push_back("t" + std::to_string(k));
  for (int k = 4; k >= 0; --k) ports["codes"].push_back("n" + std::to_string(k));
  ports["controls"] = {"bias_en", "ring_rst", "pause", "retain", "inj_en", "sync", "filt", "locked", "lol", "fail"};
  if (stand_in_div) ports["controls"].push_back("div_out");

  std::vector<std::string> order;
  std::istringstream in(read_text(outputs_h));
  std::string line;
  std::regex port(R"(VL_DATA\(\d*,(\w+),(\d+),(\d+)\))");
  while (std::getline(in, line)) {
    std::smatch m;
    if (!std::regex_search(line, m, port)) continue;
    auto it = ports.find(m[1]);
    if (it == ports.end() || std::stoi(m[2]) + 1 != static_cast<int>(it->second.size()))
      throw MeasureError("unexpected co-simulation port in " + outputs_h + ": " + line);
    for (const auto& o : it->second) order.push_back(o);
  }
  if (order.size() != ports["codes"].size() + ports["controls"].size())
    throw MeasureError("co-simulation ports missing in " + outputs_h);

  std::string ins = "ref early div", d_ins = "d_ref d_early d_div", d_outs, a_outs;
  for (const auto& o : order) {
    d_outs += " d_" + o;
    a_outs += o == "div_out" ? " sl_div_out" : " a_" + o;
  }
  std::ostringstream w;
  if (stand_in_div) {
    w << ".global sl_div_ck sl_div_refb sl_div_out\n";
    ins += " sl_div_ck sl_div_refb";
    d_ins += " d_div_ck d_div_refb";
  }
  // Pins hold the preset for the operating point, then follow the logic through 1 kohm
  w << "* pins: preset at the operating point, then the logic through 1 kohm\n";
  for (const auto& o : order) {
    if (o == "div_out") continue;
    auto it = preset.find(o);
    if (it == preset.end()) throw MeasureError("no preset for logic output " + o);
    bool flag = o == "locked" || o == "lol" || o == "fail";
    w << "B" << o << " drive_" << o << " 0 V = time < 100p ? " << (it->second ? "vdd" : "0") << " : V(a_" << o << ")\n"
      << "R" << o << " drive_" << o << " " << (flag ? "flag_" + o : o) << " " << (flag ? "1meg" : "1k") << "\n";
  }
  w << "aadc [" << ins << "] [" << d_ins << "] adc_in\n"
    << ".model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13\n"
    << "actrl [" << d_ins << "] [" << d_outs.substr(1) << "] ctrl\n"
    << ".model ctrl d_cosim simulation=\"./sl_ctrl_cosim.so\" delay=1e-12\n"
    << "adac [" << d_outs.substr(1) << "] [" << a_outs.substr(1) << "] dac_out\n"
    << ".model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p\n";
  return w.str();
}

void compile_logic(const Setup& s, const std::string& folder, const TunePoint& tp) {
  make_dirs(folder);
  write_text(folder + "/sl_ctrl.sv", read_text(s.root + "/rtl/sl_ctrl.sv"));
  write_text(folder + "/sl_ctrl_cosim.v", read_text(s.root + "/benches/cosim/sl_ctrl_cosim.v"));
  std::string command = "cd '" + folder + "' && ngspice vlnggen -- --timing --top-module sl_ctrl_cosim -Wno-fatal" +
                        " -GNSEL=" + std::to_string(kNsel) + " -GBAND=" + std::to_string(tp.band) +
                        " -GTRIM=" + std::to_string(tp.trim) +
                        (s.stand_ins.count("div") ? " +define+STAND_IN_DIV" : "") +
                        " sl_ctrl_cosim.v sl_ctrl.sv > vlnggen.log 2>&1";
  progress("building sl_ctrl for d_cosim");
  int status = std::system(command.c_str());
  if (status != 0 || access((folder + "/sl_ctrl_cosim.so").c_str(), R_OK) != 0)
    throw MeasureError("vlnggen failed, see " + folder + "/vlnggen.log");
}

struct LoopFigures {
  bool locked = false;
  double dj_ps = 0, spe_ps = 0, duty = 0, power_mw = 0, pull_ps = 0;
};

}  // namespace


int run_loop(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells);
  double cpu_start = child_cpu_minutes();

  TunePoint tp = tune_near_chain(s, cells);
  double vdd = header_vdd(read_text(s.header));

  // The model's step fit at the tuned code (loop_fit.cpp says what it holds and where each number comes from)
  double cpu_fit = child_cpu_minutes();
  CoreCurve curve = core_curve(s, cells, tp);
  double balance = sampler_balance(s, cells);
  CornerFit step = step_fit(s.corner, vdd, tp, tp.lsb_log, curve, balance);
  write_fit(s.dir + "/step_fit.txt", step);
  std::cout << "cpu_min_step_fit = " << child_cpu_minutes() - cpu_fit << "\n";

  std::string folder = s.dir + "/loop";
  const int cycles = 28, step_cycle = 8;
  const double f_ring = kTarget;
  std::ostringstream p;
  double tstop = 1e-9 + cycles * kRefPeriod;
  p << ".param tstop=" << tstop << " tmax=" << 1.0 / (200.0 * f_ring) << "\n";
  prepare_folder(s, folder, cells, p.str());
  write_text(folder + "/start.sp", held_start(cells, true));
  write_text(folder + "/ref.sp", ref_source(vdd, cycles + 1, step_cycle, 20e-12));
  compile_logic(s, folder, tp);
  // The operating point is solved with the ring and divider in reset; the logic releases them at 100 ps
  std::map<std::string, int> preset = {{"bias_en", 1}, {"ring_rst", 1}, {"pause", 1}, {"retain", 1},
                                       {"inj_en", 1},  {"sync", 0},     {"filt", 0},   {"locked", 0}, {"lol", 0}, {"fail", 0}};
  for (int k = 1; k <= 15; ++k) preset["f" + std::to_string(k)] = tp.band >= k;
  for (int k = 0; k < 8; ++k) preset["t" + std::to_string(k)] = (tp.trim >> k) & 1;
  for (int k = 0; k < 5; ++k) preset["n" + std::to_string(k)] = (kNsel >> k) & 1;
  write_text(folder + "/logic.sp",
             logic_deck(folder + "/sl_ctrl_cosim_obj_dir/outputs.h", s.stand_ins.count("div") > 0, preset));

  progress("closed loop, " + std::to_string(cycles) + " REF cycles");
  double cpu_loop = child_cpu_minutes();
  auto loop_run = run_ngspice(folder, s.root + "/benches/loop.sp");
  cpu_loop = child_cpu_minutes() - cpu_loop;
  if (!loop_run.figures.count("t_end") || loop_run.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the loop run ended before its stop time");

  std::vector<std::string> names = {"ref", "strobe", "div", "early", "ckout", "ninj", "ckdiv", "idd",
                                    "t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "replica"};
  Waveforms w = read_wrdata(folder + "/loop.txt", names);
  double half = vdd / 2;
  auto refb = crossings(w.time, w.at("strobe"), half, Edge::rising);
  auto ref_fall = crossings(w.time, w.at("ref"), half, Edge::falling);
  auto div = crossings(w.time, w.at("div"), half, Edge::rising);
  auto ck_rise = crossings(w.time, w.at("ckout"), half, Edge::rising);
  auto ck_fall = crossings(w.time, w.at("ckout"), half, Edge::falling);

  // Settled periods: the last 16 REF periods
  const int settled = 16;
  if (refb.size() < static_cast<size_t>(settled + 2)) throw MeasureError("too few REFB edges");
  std::vector<double> windows;
  for (size_t k = refb.size() - settled - 1; k < refb.size(); ++k) windows.push_back(refb[k] - kRefPeriod / 2);

  // Per-cycle trim code and decisions at REF's falling edges
  std::vector<int> decisions;
  std::ostringstream trace;
  // DIV minus strobe by REF cycle (cycle k rises at 1 ns + k REF periods), for the step comparison
  std::vector<double> cycle_phase_ps(cycles, std::nan(""));
  for (double t : ref_fall) {
    if (t < 1e-9) continue;
    int code = 0;
    for (int b = 0; b < 8; ++b)
      if (sample(w.time, w.at("t" + std::to_string(b)), t) > half) code |= 1 << b;
    int early = sample(w.time, w.at("early"), t - 10e-12) > half ? 1 : 0;
    if (t >= windows.front()) decisions.push_back(early);

    // DIV against the sampler's strobe in this cycle, when both are there
    auto strobe = std::upper_bound(refb.begin(), refb.end(), t);
    double phase_ps = std::nan("");
    if (strobe != refb.begin()) {
      double c = *(strobe - 1);
      auto d = std::lower_bound(div.begin(), div.end(), c - kRefPeriod / 2);
      if (d != div.end() && *d < c + kRefPeriod / 2) phase_ps = (*d - c) * 1e12;
    }
    trace << t * 1e9 << " " << code << " " << early << " " << phase_ps << "\n";
    long k = std::lround((t - 1e-9 - kRefPeriod / 2) / kRefPeriod);
    if (k >= 0 && k < cycles) cycle_phase_ps[k] = phase_ps;
  }
  write_text(folder + "/trace.txt", trace.str());

  // DIV against REFB at the sampler: the sampler's clock path cancels the divider's output flop and CKDIV buffer
  std::vector<double> div_windows = windows;
  PhaseStats phase = phase_error(refb, div, div_windows);
  LoopFigures f;
  f.locked = locked(phase, decisions, 10e-12, settled);
  // Alignment: the injection instant (the injector's replica stage falling, where its pull turns from up to
  // down) and the pull, against NINJ's free-running edge extrapolated from the two falling edges before it
  auto ninj_fall = crossings(w.time, w.at("ninj"), half, Edge::falling);
  auto instant = crossings(w.time, w.at("replica"), half, Edge::falling);
  double theta_sum = 0, pull_sum = 0;
  int aligned = 0;
  for (double t : instant) {
    if (t < windows.front() || t >= windows.back()) continue;
    auto after = std::lower_bound(ninj_fall.begin(), ninj_fall.end(), t - kRefPeriod / (4.0 * kNsel));
    if (after == ninj_fall.end() || after - ninj_fall.begin() < 2) throw MeasureError("no NINJ edge at an injection");
    double previous = *(after - 1), before = *(after - 2);
    double free_running = previous + (previous - before);
    theta_sum += t - free_running;
    pull_sum += free_running - *after;
    ++aligned;
  }
  if (aligned == 0) throw MeasureError("no injection instant in the settled periods");
  std::cout << "theta_ps = " << theta_sum / aligned * 1e12 << "\n";
  std::cout << "pull_ps = " << pull_sum / aligned * 1e12 << "\n";
  std::cout << "cpu_min_loop = " << cpu_loop << "\n";
  std::cout << "div_refb_max_ps = " << phase.max_abs * 1e12 << "\n";
  std::cout << "locked = " << (f.locked ? 1 : 0) << "\n";
  if (f.locked) {
    f.dj_ps = deterministic_jitter(ck_rise, windows, kRefPeriod / kNsel) * 1e12;
    f.spe_ps = std::fabs(phase.mean) * 1e12;
    f.duty = duty_percent(ck_rise, ck_fall, windows.front(), windows.back());
    double energy = 0;
    const auto& idd = w.at("idd");
    for (size_t i = 1; i < w.time.size(); ++i) {
      if (w.time[i] < windows.front() || w.time[i] > windows.back()) continue;
      energy += -0.5 * (idd[i] + idd[i - 1]) * vdd * (w.time[i] - w.time[i - 1]);
    }
    f.power_mw = energy / (windows.back() - windows.front()) * 1e3;
    std::cout << "dj_pp_ps = " << f.dj_ps << "\n"
              << "spe_ps = " << f.spe_ps << "\n"
              << "duty_pct = " << f.duty << "\n"
              << "power_mw = " << f.power_mw << "\n";
  }
  // The model's run of the same step from the same code, on the step fit, against this run's response. A
  // comparison that cannot be made prints its reason and leaves settle_err_pct and peak_err_pct unprinted, so
  // their rows fail as not measured while the loop's own figures above are still judged.
  try {
    compare_with_model(step, tp, cycle_phase_ps, step_cycle, 20.0, std::cout);
  } catch (const MeasureError& e) {
    std::cout << "step comparison not made: " << e.what() << "\n";
  }
  std::cout << "cpu_min_bench = " << child_cpu_minutes() - cpu_start << "\n";
  return 0;
}

}  // namespace sealock
