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

// The supply-step run (C9): no REF step; the core's supply steps by the given voltage (100 ps edge) 1 ns into
// REF cycle step, after SYNC (cycle 5) and the resume path's first trim moves, and the run goes on for 20
// cycles, which held the slip of the design review's run (escape 6 cycles after the step, a whole stage by 9)
struct SupplyPlan {
  int cycles = 32, step = 12;
  double at() const { return kFirstRise + step * kRefPeriod + 1e-9; }
};

// The loop's options: --param n=10..18 (the divider's N and a target of N x 250 MHz; 16 unless given) and
// --param supply_step_mv=MV (the supply-step run in place of the REF steps; 0 unless given)
struct LoopOptions {
  int n = kNsel;
  double supply_step = 0;
};

LoopOptions loop_options(const std::vector<std::string>& params) {
  LoopOptions o;
  for (const auto& p : params) {
    size_t eq = p.find('=');
    std::string name = p.substr(0, eq), value = eq == std::string::npos ? "" : p.substr(eq + 1);
    try {
      size_t used = 0;
      if (name == "n") {
        o.n = std::stoi(value, &used);
        if (o.n < 10 || o.n > 18) throw MeasureError("loop: n must be 10 to 18, not " + value);
      } else if (name == "supply_step_mv") {
        o.supply_step = std::stod(value, &used) * 1e-3;
      } else {
        throw MeasureError("loop: unknown parameter " + p);
      }
      if (used != value.size()) throw MeasureError("loop: unreadable value in " + p);
    } catch (const std::logic_error&) {
      throw MeasureError("loop: unreadable value in " + p);
    }
  }
  return o;
}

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

void compile_logic(const Setup& s, const std::string& folder, const TunePoint& tp, int nsel) {
  make_dirs(folder);
  write_text(folder + "/sl_ctrl.sv", read_text(s.root + "/rtl/sl_ctrl.sv"));
  write_text(folder + "/sl_ctrl_cosim.v", read_text(s.root + "/benches/cosim/sl_ctrl_cosim.v"));
  // Compile the Verilated model and Verilator's runtime at -O0 (Verilator's default is -Os): 18.5 CPU s became 13.2
  // on this machine, and the few events sl_ctrl sees in 22 REF cycles cost nothing at either level
  std::string command = "cd '" + folder + "' && ngspice vlnggen -- --timing --top-module sl_ctrl_cosim -Wno-fatal" +
                        " -MAKEFLAGS OPT_FAST=-O0 -MAKEFLAGS OPT_SLOW=-O0 -MAKEFLAGS OPT_GLOBAL=-O0" +
                        " -GNSEL=" + std::to_string(nsel) + " -GBAND=" + std::to_string(tp.band) +
                        " -GTRIM=" + std::to_string(tp.trim) +
                        (s.stand_ins.count("div") ? " +define+STAND_IN_DIV" : "") +
                        " sl_ctrl_cosim.v sl_ctrl.sv > vlnggen.log 2>&1";
  progress("building sl_ctrl for d_cosim");
  int status = std::system(command.c_str());
  if (status != 0 || access((folder + "/sl_ctrl_cosim.so").c_str(), R_OK) != 0)
    throw MeasureError("vlnggen failed, see " + folder + "/vlnggen.log");
}


// The supply-step run's record, cycle by cycle from the step: DIV minus REFB (the DIV edge nearest REFB), N ring
// edges in each REF period, EARLY and the trim at REF's fall, and LOCKED, LOL and RETAIN as the logic drives
// them at each REF rise. Lock held means N ring edges in every REF period after the step and, over the last
// 8 cycles, |DIV - REFB| within 10 ps with EARLY taking both values (the loop bench's lock test, shorter
// window). Where it did not hold: the first cycle with a miscount (the slip), the first with LOL or RETAIN
// high after the step, and the first LOCKED after an LOL (relock); -1 where there is none.
void report_supply_step(const Waveforms& w, const LoopEdges& e, double vdd, int nsel, const SupplyPlan& plan,
                        double supply_step, const std::string& folder, std::ostream& out) {
  const double half = vdd / 2;
  const int cycles = plan.cycles;
  auto refb = edge_by_cycle(e.refb_rise, kFirstRise, kRefPeriod, cycles);
  auto ref_fall = edge_by_cycle(crossings(w.time, w.at("ref"), half, Edge::falling), kFirstRise + kRefPeriod / 2,
                                kRefPeriod, cycles);
  auto level = [&](const std::string& name, double t) {
    return std::isfinite(t) && sample(w.time, w.at(name), t) > half ? 1 : 0;
  };
  std::vector<double> phase_ps(cycles, std::nan(""));
  std::vector<int> early(cycles, -1), trim(cycles, -1), miss(cycles, 0), lock(cycles), lol(cycles), retain(cycles);
  auto misses = ring_count_misses(e.ring_fall, refb, plan.step - 2, cycles - 1, nsel);
  for (int k : misses) miss[k] = 1;
  std::ostringstream trace;
  trace << "# cycle, DIV minus REFB (ps), ring count miss, EARLY, trim, LOCKED, LOL, RETAIN; supply step "
        << supply_step * 1e3 << " mV in cycle " << plan.step << "\n";
  for (int k = 0; k < cycles; ++k) {
    if (std::isfinite(refb[k])) {
      auto it = std::lower_bound(e.div_rise.begin(), e.div_rise.end(), refb[k] - kRefPeriod / 2);
      if (it != e.div_rise.end() && *it < refb[k] + kRefPeriod / 2) phase_ps[k] = (*it - refb[k]) * 1e12;
    }
    if (std::isfinite(ref_fall[k])) {
      early[k] = level("early", ref_fall[k] - 10e-12);
      trim[k] = 0;
      for (int b = 0; b < 8; ++b) trim[k] |= level("t" + std::to_string(b), ref_fall[k]) << b;
    }
    double rise = kFirstRise + k * kRefPeriod;
    lock[k] = level("locked", rise);
    lol[k] = level("lol", rise);
    retain[k] = level("retain", rise);
    trace << k << " " << phase_ps[k] << " " << miss[k] << " " << early[k] << " " << trim[k] << " " << lock[k] << " "
          << lol[k] << " " << retain[k] << "\n";
  }
  write_text(folder + "/trace.txt", trace.str());

  auto first_from = [&](const std::vector<int>& v, int from) {
    for (int k = from; k < cycles; ++k)
      if (v[k]) return k;
    return -1;
  };
  int slip = first_from(miss, plan.step);
  int lol_at = first_from(lol, plan.step);
  int retain_at = first_from(retain, plan.step);
  int relock_at = lol_at < 0 ? -1 : first_from(lock, lol_at);
  double before = 0, end_max = 0, step_max = 0;
  for (int k = plan.step - 4; k < plan.step; ++k) {
    if (!std::isfinite(phase_ps[k])) throw MeasureError("supply step: no DIV edge before the step in cycle " + std::to_string(k));
    before += phase_ps[k] / 4;
  }
  bool end_early = false, end_late = false, phases = true;
  for (int k = plan.step; k < cycles; ++k) {
    if (!std::isfinite(phase_ps[k])) {
      phases = false;
      continue;
    }
    step_max = std::max(step_max, std::fabs(phase_ps[k] - before));
    if (k >= cycles - 8) {
      end_max = std::max(end_max, std::fabs(phase_ps[k]));
      end_early |= early[k] == 1;
      end_late |= early[k] == 0;
    }
  }
  bool held = slip < 0 && phases && end_max <= 10 && end_early && end_late;
  out << "supply_step_mv = " << supply_step * 1e3 << "\n"
      << "supply_step_cycle = " << plan.step << "\n"
      << "supply_div_refb_before_ps = " << before << "\n"
      << "supply_div_refb_max_move_ps = " << step_max << "\n"
      << "supply_end_div_refb_max_ps = " << end_max << "\n"
      << "supply_end_decisions_both = " << (end_early && end_late ? 1 : 0) << "\n"
      << "supply_ring_count_misses = " << std::count(miss.begin() + plan.step, miss.end(), 1) << "\n"
      << "supply_slip_cycle = " << slip << "\n"
      << "supply_locked_flag_at_step = " << lock[plan.step] << "\n"
      << "supply_lol_cycle = " << lol_at << "\n"
      << "supply_retain_cycle = " << retain_at << "\n"
      << "supply_relock_cycle = " << relock_at << "\n"
      << "supply_trim_at_step = " << trim[plan.step] << "\n"
      << "supply_trim_end = " << trim[cycles - 1] << "\n"
      << "supply_lock_held = " << (held ? 1 : 0) << "\n";
  if (!phases) out << "supply step: a cycle after the step has no DIV edge within half a REF period of REFB\n";
  if (slip >= 0)
    out << "supply step: lock lost (slip in cycle " << slip << "), LOL "
        << (lol_at < 0 ? "not flagged" : "in cycle " + std::to_string(lol_at)) << ", RETAIN "
        << (retain_at < 0 ? "not held" : "from cycle " + std::to_string(retain_at)) << ", "
        << (relock_at < 0 ? "no relock" : "relocked in cycle " + std::to_string(relock_at)) << " within the run's "
        << cycles << " cycles\n";
}

}  // namespace


int run_loop(const Setup& s, const std::vector<std::string>& params) {
  const LoopOptions opt = loop_options(params);
  const int nsel = opt.n;
  const double target = nsel / kRefPeriod;
  const bool supply_run = opt.supply_step != 0;
  std::string cells = cells_text(s);
  check_cells(s, cells);
  double cpu_start = child_cpu_minutes();
  std::cout << "loop_n = " << nsel << "\n";

  TunePoint tp = tune_near_chain(s, cells, target, nsel);
  double vdd = header_vdd(read_text(s.header));
  double cpu_tune = child_cpu_minutes() - cpu_start;

  // The model's step fit at the tuned code (loop_fit.cpp says what it holds and where each number comes from);
  // the supply-step run has no REF step to compare
  double cpu_fit = child_cpu_minutes();
  CornerFit step;
  if (!supply_run) {
    CoreCurve curve = core_curve(s, cells, tp, nsel);
    double balance = sampler_balance(s, cells);
    step = step_fit(s.corner, vdd, tp, tp.lsb_log, curve, balance);
    write_fit(s.dir + "/step_fit.txt", step);
  }
  cpu_fit = child_cpu_minutes() - cpu_fit;

  // Write the closed loop's run folder
  const StepPlan plan;
  const SupplyPlan supply;
  const int cycles = supply_run ? supply.cycles : plan.cycles;
  std::string folder = s.dir + "/loop";
  std::ostringstream p;
  double tstop = kFirstRise + cycles * kRefPeriod;
  p << ".param tstop=" << tstop << " tmax=" << 1.0 / (200.0 * target) << "\n"
    << ".param supply_step=" << opt.supply_step << " supply_at=" << (supply_run ? supply.at() : 1.0) << "\n";
  prepare_folder(s, folder, cells, p.str());
  std::ostringstream run;
  run << "let run_stop = " << tstop << "\nlet run_first = " << kFirstRise << "\nlet run_period = " << kRefPeriod
      << "\nlet run_every = 2\n";
  write_text(folder + "/run.sp", run.str());
  write_text(folder + "/ref.sp", supply_run ? ref_source(vdd, cycles + 1, 0, 0, 0.0)
                                            : ref_source(vdd, plan.cycles + 1, plan.up, plan.back, plan.step));
  double cpu_logic = child_cpu_minutes();
  compile_logic(s, folder, tp, nsel);
  cpu_logic = child_cpu_minutes() - cpu_logic;
  // The operating point is solved with the ring and divider in reset; the logic releases them at 100 ps
  std::map<std::string, int> preset = {{"bias_en", 1}, {"ring_rst", 1}, {"pause", 1}, {"retain", 1},
                                       {"inj_en", 1},  {"sync", 0},     {"filt", 0},   {"locked", 0}, {"lol", 0}, {"fail", 0}};
  for (int k = 1; k <= 15; ++k) preset["f" + std::to_string(k)] = tp.band >= k;
  for (int k = 0; k < 8; ++k) preset["t" + std::to_string(k)] = (tp.trim >> k) & 1;
  for (int k = 0; k < 5; ++k) preset["n" + std::to_string(k)] = (nsel >> k) & 1;
  write_text(folder + "/logic.sp",
             logic_deck(folder + "/sl_ctrl_cosim_obj_dir/outputs.h", s.stand_ins.count("div") > 0, preset));

  // Run the transient, relaying the REF cycle it has reached
  progress("closed loop, " + std::to_string(cycles) + " REF cycles");
  double cpu_loop = child_cpu_minutes();
  auto loop_run = run_ngspice_relayed(folder, s.root + "/benches/loop.sp");
  cpu_loop = child_cpu_minutes() - cpu_loop;
  if (!loop_run.figures.count("t_end") || loop_run.figures["t_end"] < tstop * 0.9999)
    throw MeasureError("the loop run ended before its stop time");

  std::vector<std::string> names = {"ref", "refb", "div", "early", "ckout", "ninj", "idd", "t0", "t1", "t2", "t3",
                                    "t4", "t5", "t6", "t7", "replica", "locked", "lol", "retain"};
  Waveforms w = read_wrdata(folder + "/loop.txt", names);
  double half = vdd / 2;
  LoopEdges e = loop_edges(w, vdd);
  if (supply_run) {
    report_supply_step(w, e, vdd, nsel, supply, opt.supply_step, folder, std::cout);
    std::cout << "cpu_min_tune = " << cpu_tune << "\n"
              << "cpu_min_logic_build = " << cpu_logic << "\n"
              << "cpu_min_loop = " << cpu_loop << "\n"
              << "cpu_min_bench = " << child_cpu_minutes() - cpu_start << "\n";
    return 0;
  }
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
  auto misses = ring_count_misses(e.ring_fall, refb, plan.cycles - lock_window, plan.cycles - 1, nsel);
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
  for (int k : misses) std::cout << "REF cycle " << k << " holds other than " << nsel << " ring edges\n";

  // Alignment: the injection instant (the injector's replica stage falling, where its pull turns from up to
  // down) and the pull, against NINJ's free-running edge extrapolated from the two falling edges before it,
  // over the settled cycles
  auto instant = crossings(w.time, w.at("replica"), half, Edge::falling);
  double theta_sum = 0, pull_sum = 0;
  int aligned = 0;
  for (int k : settled) {
    double t = next_edge(instant, refb[k] - 0.1e-9, refb[k] + 0.3e-9);
    auto after = std::lower_bound(e.ring_fall.begin(), e.ring_fall.end(), t - kRefPeriod / (4.0 * nsel));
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
    SpanFigures f = span_figures(e, refb, settled, kRefPeriod, kRefPeriod / nsel, w.time, w.at("idd"), vdd);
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
                                                   std::cout, nsel);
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
