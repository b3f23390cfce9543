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

// The first REF rise of the transient, at the source
constexpr double kFirstRise = 1e-9;

// REF as a PWL: 50% duty, 15 ps edges, first rise at 1 ns; the edges of cycles [from, to) moved by step
std::string ref_source(double vdd, int cycles, int from, int to, double step) {
  std::ostringstream w;
  w << "Vrefsrc refsrc 0 PWL(0 0";
  const double edge = 15e-12;
  for (int k = 0; k < cycles; ++k) {
    double t = kFirstRise + k * kRefPeriod + (k >= from && k < to ? step : 0.0);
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

}  // namespace


int run_loop(const Setup& s) {
  std::string cells = cells_text(s);
  check_cells(s, cells);
  double cpu_start = child_cpu_minutes();

  TunePoint tp = tune_near_chain(s, cells);
  double vdd = header_vdd(read_text(s.header));
  double cpu_tune = child_cpu_minutes() - cpu_start;

  // The model's step fit at the tuned code (loop_fit.cpp says what it holds and where each number comes from)
  double cpu_fit = child_cpu_minutes();
  CoreCurve curve = core_curve(s, cells, tp);
  double balance = sampler_balance(s, cells);
  CornerFit step = step_fit(s.corner, vdd, tp, tp.lsb_log, curve, balance);
  write_fit(s.dir + "/step_fit.txt", step);
  cpu_fit = child_cpu_minutes() - cpu_fit;

  // Write the closed loop's run folder
  const StepPlan plan;
  std::string folder = s.dir + "/loop";
  std::ostringstream p;
  double tstop = kFirstRise + plan.cycles * kRefPeriod;
  p << ".param tstop=" << tstop << " tmax=" << 1.0 / (200.0 * kTarget) << "\n";
  prepare_folder(s, folder, cells, p.str());
  std::ostringstream run;
  run << "let run_stop = " << tstop << "\nlet run_first = " << kFirstRise << "\nlet run_period = " << kRefPeriod
      << "\nlet run_every = 2\n";
  write_text(folder + "/run.sp", run.str());
  write_text(folder + "/ref.sp", ref_source(vdd, plan.cycles + 1, plan.up, plan.back, plan.step));
  double cpu_logic = child_cpu_minutes();
  compile_logic(s, folder, tp);
  cpu_logic = child_cpu_minutes() - cpu_logic;
  // The operating point is solved with the ring and divider in reset; the logic releases them at 100 ps
  std::map<std::string, int> preset = {{"bias_en", 1}, {"ring_rst", 1}, {"pause", 1}, {"retain", 1},
                                       {"inj_en", 1},  {"sync", 0},     {"filt", 0},   {"locked", 0}, {"lol", 0}, {"fail", 0}};
  for (int k = 1; k <= 15; ++k) preset["f" + std::to_string(k)] = tp.band >= k;
  for (int k = 0; k < 8; ++k) preset["t" + std::to_string(k)] = (tp.trim >> k) & 1;
  for (int k = 0; k < 5; ++k) preset["n" + std::to_string(k)] = (kNsel >> k) & 1;
  write_text(folder + "/logic.sp",
             logic_deck(folder + "/sl_ctrl_cosim_obj_dir/outputs.h", s.stand_ins.count("div") > 0, preset));

  // Run the transient, relaying the REF cycle it has reached
  progress("closed loop, " + std::to_string(plan.cycles) + " REF cycles");
  double cpu_loop = child_cpu_minutes();
  auto loop_run = run_ngspice_relayed(folder, s.root + "/benches/loop.sp");
  cpu_loop = child_cpu_minutes() - cpu_loop;
  if (!loop_run.figures.count("t_end") || loop_run.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the loop run ended before its stop time");

  std::vector<std::string> names = {"ref", "refb", "div", "early", "ckout", "ninj", "idd",
                                    "t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "replica"};
  Waveforms w = read_wrdata(folder + "/loop.txt", names);
  double half = vdd / 2;
  LoopEdges e = loop_edges(w, vdd);
  // One edge a REF cycle (DIV's from the cycle before the first step: SYNC may reload the divider within a
  // cycle before then); REF's falls, where sl_ctrl samples EARLY and moves its codes, half a period on
  auto ref = edge_by_cycle(e.ref_rise, kFirstRise, kRefPeriod, plan.cycles);
  auto refb = edge_by_cycle(e.refb_rise, kFirstRise, kRefPeriod, plan.cycles);
  auto div = edge_by_cycle(e.div_rise, kFirstRise, kRefPeriod, plan.cycles, plan.up - 1);
  auto ref_fall = edge_by_cycle(crossings(w.time, w.at("ref"), half, Edge::falling), kFirstRise + kRefPeriod / 2,
                                kRefPeriod, plan.cycles);

  // Trace by REF cycle: trim code and decision at REF's fall, DIV minus REFB
  const std::vector<int> settled = plan.settled();
  // The lock test's window is the architecture's, the last 16 REF cycles, with the steps' transients in it; the
  // two cycles whose REF edge itself jumps by 20 ps are left out of the phase and decision test (the applied step,
  // not the loop's state), and every one of the 16 must hold N ring edges
  const int lock_window = 16;
  std::vector<int> window;
  for (int k = plan.cycles - lock_window; k < plan.cycles; ++k)
    if (k != plan.up && k != plan.back) window.push_back(k);
  std::vector<int> decisions, trims(plan.cycles, -1);
  std::vector<double> cycle_phase_ps(plan.cycles, std::nan(""));
  std::ostringstream trace;
  trace << "# cycle, REF fall (ns), trim, EARLY, DIV minus REFB (ps)\n";
  for (int k = 0; k < plan.cycles; ++k) {
    if (std::isfinite(refb[k]) && std::isfinite(div[k])) cycle_phase_ps[k] = (div[k] - refb[k]) * 1e12;
    int code = -1, early = -1;
    if (std::isfinite(ref_fall[k])) {
      code = 0;
      for (int b = 0; b < 8; ++b)
        if (sample(w.time, w.at("t" + std::to_string(b)), ref_fall[k]) > half) code |= 1 << b;
      early = sample(w.time, w.at("early"), ref_fall[k] - 10e-12) > half ? 1 : 0;
    }
    if (std::find(window.begin(), window.end(), k) != window.end()) {
      if (early < 0) throw MeasureError("lock-window cycle " + std::to_string(k) + " has no REF fall for its decision");
      decisions.push_back(early);
    }
    trims[k] = code;
    trace << k << " " << ref_fall[k] * 1e9 << " " << code << " " << early << " " << cycle_phase_ps[k] << "\n";
  }
  write_text(folder + "/trace.txt", trace.str());

  // SPE on DIV minus REFB at the sampler's ports over the settled cycles; the lock test on the same difference,
  // EARLY and N ring edges in every REF period over the lock window
  SettledPhase phase = settled_phase(ref, refb, div, settled);
  SettledPhase window_phase = settled_phase(ref, refb, div, window);
  auto misses = ring_count_misses(e.ring_fall, refb, plan.cycles - lock_window, plan.cycles - 1, kNsel);
  bool is_locked = loop_locked(window_phase, decisions, misses, 10e-12);
  std::cout << "lock_window_from = " << plan.cycles - lock_window << "\n"
            << "lock_window_div_refb_max_ps = " << window_phase.max_abs * 1e12 << "\n"
            << "settled_cycles = " << settled.size() << "\n"
            << "settled_from_p20 = " << plan.up + plan.transient << "\n"
            << "settled_to_p20 = " << plan.back - 1 << "\n"
            << "settled_from_m20 = " << plan.back + plan.transient << "\n"
            << "settled_to_m20 = " << plan.cycles - 1 << "\n"
            << "ring_count_misses = " << misses.size() << "\n"
            << "div_refb_max_ps = " << phase.max_abs * 1e12 << "\n"
            << "spe_signed_ps = " << phase.mean * 1e12 << "\n"
            << "spe_ps = " << std::fabs(phase.mean) * 1e12 << "\n"
            << "insertion_ps = " << phase.insertion * 1e12 << "\n"
            << "locked = " << (is_locked ? 1 : 0) << "\n";
  for (int k : misses) std::cout << "REF cycle " << k << " holds other than " << kNsel << " ring edges\n";

  // Alignment: the injection instant (the injector's replica stage falling, where its pull turns from up to
  // down) and the pull, against NINJ's free-running edge extrapolated from the two falling edges before it,
  // over the settled cycles
  auto instant = crossings(w.time, w.at("replica"), half, Edge::falling);
  double theta_sum = 0, pull_sum = 0;
  int aligned = 0;
  for (int k : settled) {
    double t = next_edge(instant, refb[k] - 0.1e-9, refb[k] + 0.3e-9);
    auto after = std::lower_bound(e.ring_fall.begin(), e.ring_fall.end(), t - kRefPeriod / (4.0 * kNsel));
    if (after == e.ring_fall.end() || after - e.ring_fall.begin() < 2) throw MeasureError("no NINJ edge at an injection");
    double previous = *(after - 1), before = *(after - 2);
    double free_running = previous + (previous - before);
    theta_sum += t - free_running;
    pull_sum += free_running - *after;
    ++aligned;
  }
  std::cout << "theta_ps = " << theta_sum / aligned * 1e12 << "\n"
            << "pull_ps = " << pull_sum / aligned * 1e12 << "\n";

  // The trim at each step and its spread over each settled span, for the run-until-settled question (P3)
  std::cout << "trim_start = " << trims[0] << "\n" << "trim_at_p20 = " << trims[plan.up] << "\n"
            << "trim_at_m20 = " << trims[plan.back] << "\n" << "trim_end = " << trims[plan.cycles - 1] << "\n";
  for (const auto& [first, last] : cycle_spans(settled)) {
    auto [low, high] = std::minmax_element(trims.begin() + first, trims.begin() + last);
    std::cout << "trim_spread_codes_c" << first << " = " << *high - *low << "\n";
  }

  // DJ, duty and power over the settled cycles, only for a locked loop
  if (is_locked) {
    SpanFigures f = span_figures(e, refb, settled, kRefPeriod, kRefPeriod / kNsel, w.time, w.at("idd"), vdd);
    std::cout << "dj_pp_ps = " << f.dj * 1e12 << "\n"
              << "duty_pct = " << f.duty_pct << "\n"
              << "power_mw = " << f.power_w * 1e3 << "\n";
  } else {
    std::cout << "dj_pp_ps, duty_pct and power_mw not taken: the loop did not lock\n";
  }

  // The model's run of both steps from the same code, on the step fit, against this run's response. A
  // comparison that cannot be made prints its reason and leaves settle_err_pct and peak_err_pct unprinted, so
  // their rows fail as not measured while the loop's own figures above are still judged.
  try {
    StepComparison both = compare_steps_with_model(step, tp, cycle_phase_ps, plan.up, plan.back, plan.step * 1e12,
                                                   std::cout);
    double settle = both.settle_err_pct, peak = both.peak_err_pct;
    std::cout << "settle_err_signed_pct = " << settle << "\n" << "peak_err_signed_pct = " << peak << "\n"
              << "settle_err_pct = " << std::fabs(settle) << "\n" << "peak_err_pct = " << std::fabs(peak) << "\n";
  } catch (const MeasureError& e) {
    std::cout << "step comparison not made: " << e.what() << "\n";
  }
  std::cout << "cpu_min_tune = " << cpu_tune << "\n"
            << "cpu_min_step_fit = " << cpu_fit << "\n"
            << "cpu_min_logic_build = " << cpu_logic << "\n"
            << "cpu_min_loop = " << cpu_loop << "\n"
            << "cpu_min_bench = " << child_cpu_minutes() - cpu_start << "\n";
  return 0;
}

}  // namespace sealock
