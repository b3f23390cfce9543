// Loop model tests
#include "fit.hpp"
#include "loop_fit.hpp"
#include "measure.hpp"
#include "model.hpp"
#include "part_step.hpp"
#include "supply_step.hpp"

#include <cmath>
#include <cstdio>
#include <algorithm>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>

using namespace sealock;

namespace {

int passed = 0, failed = 0;
const std::string kCases = "tests/cases/";
const double kRef = 4e-9;

void check(bool ok, const std::string& name) {
  std::cout << (ok ? "pass " : "FAIL ") << name << std::endl;
  (ok ? passed : failed)++;
}

bool near(double a, double b, double tol) { return std::fabs(a - b) <= tol; }

bool throws(const std::function<void()>& f) {
  try {
    f();
  } catch (const MeasureError&) {
    return true;
  }
  return false;
}

// The tt fit with a plain injection: correction = beta x theta on both sides
CornerFit linear_fit(double beta) {
  CornerFit fit = read_fit(kCases + "fit_tt.txt");
  for (size_t i = 0; i < fit.ptc_theta_ps.size(); ++i) fit.ptc_corr_ps[i] = beta * fit.ptc_theta_ps[i];
  fit.beta = beta;
  fit.trim_kick_ps = 0;
  return fit;
}

ModelOptions fixed_codes(int band, int trim, int cycles) {
  ModelOptions o;
  o.logic = false;
  o.band = band;
  o.trim = trim;
  o.cycles = cycles;
  return o;
}

// Writes the tt fit with one line replaced (or removed when with is empty) to a scratch file
std::string edited_fit(const std::string& key, const std::string& with) {
  std::ifstream in(kCases + "fit_tt.txt");
  std::string line, text;
  while (std::getline(in, line)) {
    if (line.rfind(key + " =", 0) == 0) {
      if (!with.empty()) text += with + "\n";
      continue;
    }
    text += line + "\n";
  }
  std::string path = "build/tests/fit_edited.txt";
  std::ofstream(path) << text;
  return path;
}


// The supply step (C9): the fit's step response, the model's ring through it, and the bench's table from edges
void supply_step_tests() {
  std::cout << "--- supply step" << std::endl;
  CornerFit tt = read_fit(kCases + "fit_tt.txt");
  check(tt.s_step.empty(), "a fit without s_step_t keys holds no step response");
  CornerFit f = read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = -0.5\ns_step_t2.5 = -0.3"));
  check(f.s_step_t_ns == std::vector<double>({0, 1, 2.5}) && f.s_step == std::vector<double>({0, -0.5, -0.3}),
        "s_step_t keys read as a table in ns");
  write_fit("build/tests/fit_step.txt", f);
  check(fit_figures(read_fit("build/tests/fit_step.txt")) == fit_figures(f), "the step response writes and reads back");
  check(throws([] { read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = -0.5")); }) &&
            throws([] { read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0.5 = 0\ns_step_t1 = -0.5\ns_step_t2 = -0.3")); }) &&
            throws([] { read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = -0.5\ns_step_tx = -0.3")); }) &&
            throws([] { read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = -0.5\ns_step_t2 = -9")); }),
        "a step response of 2 points, without t = 0, with a garbled key or out of range fails");

  // S_step linear between points, 0 before the step, the last (DC) value held after; g and its integral
  check(supply_step_s(f, -1e-9) == 0 && near(supply_step_s(f, 0.5e-9), -0.25, 1e-12) &&
            near(supply_step_s(f, 1.75e-9), -0.4, 1e-12) && near(supply_step_s(f, 1e-6), -0.3, 1e-12),
        "S_step: 0 before, linear between points, DC held after");
  double t_s = 10e-9, dv = 0.02;
  check(near(supply_step_g(f, dv, t_s, t_s + 0.5e-9), dv / 0.7 * -0.25, 1e-15) && supply_step_g(f, 0, t_s, 20e-9) == 0,
        "g = (dV / VDD) S_step(t - t_s)");
  double sum = 0, h = 1e-12;
  for (double t = 5e-9; t < 30e-9; t += h) sum += h * supply_step_g(f, dv, t_s, t + h / 2);
  double area = supply_step_g_integral(f, dv, t_s, 5e-9, 30e-9);
  check(near(area, sum, 1e-6 * std::fabs(sum)) &&
            near(area, dv / 0.7 * (-0.25 * 1 + -0.4 * 1.5 + -0.3 * 17.5) * 1e-9, 1e-18),
        "the integral of g matches its sum and the table's areas: " + std::to_string(area * 1e12) + " ps");
  check(near(supply_step_g_integral(f, dv, t_s, 12e-9, 14e-9) + supply_step_g_integral(f, dv, t_s, 14e-9, 20e-9),
             supply_step_g_integral(f, dv, t_s, 12e-9, 20e-9), 1e-20),
        "the integral adds over adjacent spans");
  check(supply_step_time(-1) > 1 && near(supply_step_time(3), 13e-9, 1e-18), "the step starts 1 ns after REF's fall");

  // The model: a step without a response fails; a zero response changes nothing; before the step nothing moves
  Codes codes = nearest_codes(tt, 4e9);
  ModelOptions o;
  o.band = codes.band;
  o.trim = codes.trim;
  o.preset_start = true;
  o.cycles = 120;
  o.supply_step_v = dv;
  o.supply_step_cycle = 60;
  check(throws([&] { run_model(tt, o); }), "a supply step on a fit without a step response fails");
  CornerFit zero = read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = 0\ns_step_t2 = 0"));
  ModelOptions none = o;
  none.supply_step_v = 0;
  none.supply_step_cycle = -1;
  ModelRun plain = run_model(zero, none), flat = run_model(zero, o);
  bool same = plain.cycles.size() == flat.cycles.size();
  for (size_t k = 0; same && k < plain.cycles.size(); ++k)
    same = plain.cycles[k].phase_ps == flat.cycles[k].phase_ps || (std::isnan(plain.cycles[k].phase_ps) && std::isnan(flat.cycles[k].phase_ps));
  check(same, "a step through a zero response leaves every cycle as it was");
  CornerFit strong = read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = -2\ns_step_t1 = -2\ns_step_t2 = -2"));
  ModelRun moved = run_model(strong, o);
  bool before = true, after = false;
  for (int k = 0; k < 60; ++k)
    before &= plain.cycles[k].phase_ps == moved.cycles[k].phase_ps || std::isnan(plain.cycles[k].phase_ps);
  for (int k = 61; k < 70; ++k) after |= std::fabs(moved.cycles[k].phase_ps - plain.cycles[k].phase_ps) > 1;
  check(before && after, "a step moves the phase from its cycle on and not before");

  SupplyStepRun quiet = model_supply_step(zero, 0.02);
  check(quiet.held && quiet.lol < 0 && quiet.slip < 0 && quiet.phase_move_ps < 3,
        "a step through a zero response holds lock, LOL low, over the 2000 cycles after it (the quiet loop's own phase moves " +
            std::to_string(quiet.phase_move_ps) + " ps)");

  // A locked loop through a small and a large step: S = -0.05 holds lock; S = -4 (11% of frequency) slips
  CornerFit small = read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = -0.05\ns_step_t5 = -0.05"));
  SupplyStepRun held = model_supply_step(small, 0.02, 300);
  check(held.held && held.slip < 0 && held.lol < 0 && held.phase_move_ps < 10,
        "a step of 0.14% of frequency holds lock, phase moving " + std::to_string(held.phase_move_ps) + " ps");
  CornerFit big = read_fit(edited_fit("beta", "beta = 0.68\ns_step_t0 = 0\ns_step_t1 = -4\ns_step_t5 = -4"));
  SupplyStepRun lost = model_supply_step(big, -0.02, 300);
  check(!lost.held && lost.slip >= 0 && lost.slip < 5, "a step of 11% of frequency breaks lock within 5 cycles (slip in " +
                                                          std::to_string(lost.slip) + ")");
  std::ostringstream printed;
  model_supply_steps(small, printed);
  // Over 600 cycles today's sl_ctrl raises LOL on the small step's trim walk (its phase window) and relocks: that
  // counts as flagged and relocked
  check(printed.str().find("model_supply_p20mv_held = ") != std::string::npos &&
            printed.str().find("model_supply_m20mv_relock_cycles = ") != std::string::npos &&
            printed.str().find("model_supply_step_ok = 1") != std::string::npos,
        "both steps printed, and the small one judged ok (held, or flagged and relocked)");
  std::ostringstream broken;
  check(!model_supply_steps(big, broken) && broken.str().find("model_supply_step_ok = 0") != std::string::npos,
        "a step that slips and does not relock is judged not ok");

  // The bench's table from one run's edges: 250 ps periods, 0.5% shorter from the step on (S = 0.005 /
  // ln(1 + 20 mV / 0.7 V) of a step), and the DC extension through the filter's pole
  std::vector<double> stepped;
  double r = 0.02 / 0.7, step_at = 3e-9;
  double t = 0.2e-9;
  for (int i = 0; i < 120; ++i) {
    stepped.push_back(t);
    t += t < step_at ? 250e-12 : 250e-12 / 1.005;
  }
  StepTable table = step_response(stepped, step_at, r, {0.5, 2, 20});
  double s_expected = std::log(1.005) / std::log(1 + r);
  check(table.t_ns.size() == 4 && table.s[0] == 0 && near(table.s[1], s_expected, 1e-9) && near(table.s[3], s_expected, 1e-9),
        "step response from edges: " + std::to_string(table.s[1]));
  check(near(mean_period(stepped, 0, 2.9e-9), 250e-12, 1e-18) && throws([&] { mean_period(stepped, 1e-9, 1.5e-9); }),
        "the mean period of a window, and fewer than 3 periods fail");
  check(throws([&] { step_response(stepped, 0.9e-9, r, {0.5}); }) &&
            throws([&] { step_response(stepped, step_at, r, {100}); }),
        "too few periods before the step, or a point with no period, fail");
  extend_to_dc(table, -0.1, 100);
  check(table.t_ns.size() == 10 && near(table.t_ns[4], 70, 1e-12) && near(table.t_ns.back(), 820, 1e-12) &&
            near(table.s[5], -0.1 + (s_expected + 0.1) * std::exp(-1), 1e-12) && table.s.back() == -0.1,
        "the extension goes to the DC value through the filter's pole");
}

}  // namespace

int main() {
  std::cout << "--- REF at its pin" << std::endl;
  {
    // sl_ctrl's clk rises ref_to_refb_ps before REFB (the model's REF edge); without the key, at REFB. Only
    // sl_ctrl's clock moves, by far less than the half period between its edges and the sampler's decisions.
    CornerFit at_refb = read_fit(kCases + "fit_tt.txt");
    CornerFit at_pin = at_refb;
    at_pin.ref_to_refb_ps = 100;
    check(at_refb.ref_to_refb_ps == 0 && near(fit_from_figures("tt", fit_figures(at_pin)).ref_to_refb_ps, 100, 1e-12),
          "ref_to_refb_ps: optional (0 without it), kept through the fit's figures");
    FitFigures negative = fit_figures(at_pin);
    negative["ref_to_refb_ps"] = -1;
    check(throws([&] { fit_from_figures("tt", negative); }), "a negative ref_to_refb_ps is refused");
    ModelOptions o;
    o.n = 16;
    o.writes = {{0, 1, 16}, {1, 0, 0x51}};
    o.cycles = 2500;
    o.stop_after_lock = 20;
    ModelRun a = run_model(at_refb, o), b = run_model(at_pin, o);
    bool timed = !b.cycles.empty();
    for (size_t k = 0; k < b.cycles.size(); ++k)
      timed = timed && near(b.cycles[k].t_ref - b.cycles[k].t_ref_pin, 100e-12, 1e-15) &&
              near(a.cycles[k].t_ref_pin, a.cycles[k].t_ref, 1e-15);
    check(timed, "sl_ctrl's clk rises at REF's pin, 100 ps before REFB; at REFB without the key");
    check(b.lock_cycle > 0 && model_locked(b, b.lock_cycle + 1, b.lock_cycle + 17, 16),
          "from reset at N = 16, clocked at the pin: locks and passes the lock test");
  }

  std::cout << "--- fit file" << std::endl;
  CornerFit tt = read_fit(kCases + "fit_tt.txt");
  check(tt.corner == "tt" && near(tt.vdd, 0.7, 1e-12), "tt fit read: corner and vdd");
  check(near(fit_frequency(tt, 10, 51), 4.0e9, 1e3), "4.000 GHz at band 10 trim 51");
  check(near(fit_frequency(tt, 0, 0), 1.979e9, 1e3) && near(fit_frequency(tt, 15, 255), 6.05e9, 1e3),
        "1.979 GHz at band 0 trim 0, 6.050 GHz at band 15 trim 255");
  check(near(fit_frequency(tt, 10, 52) / fit_frequency(tt, 10, 51), 1.00038, 1e-7),
        "one trim LSB is 0.038% between table points (log-f interpolation)");
  check(near(fit_correction(tt, 20, 250), 12.25, 1e-9) && near(fit_correction(tt, -20, 250), -13.63, 1e-9),
        "transfer curve: +20 ps -> +12.25, -20 ps -> -13.63");
  check(near(fit_correction(tt, 3.5, 250), 0.5 * (1.35 + 3.38), 1e-9), "transfer curve linear between points");
  check(near(fit_correction(tt, 82.5, 250), 13.54, 1e-9) && near(fit_correction(tt, -100, 250), -22.66, 1e-9),
        "past its ends the curve holds the end's correction (no roll-off to zero)");
  check(near(fit_correction(tt, -60, 400), -22.66, 1e-9) && fit_correction(tt, 125, 250) == 0 &&
            fit_correction(tt, -125, 250) == 0,
        "and is zero from half a ring period, where the injection takes the other edge");
  {
    CornerFit small = tt;
    small.ptc_corr_ps.back() = 50.0;
    check(near(fit_correction(small, 30, 250), 0.5 * (12.25 + 50.0), 1e-9) && near(fit_correction(small, 45, 250), 45.0, 1e-9) &&
              near(fit_correction(small, 60, 250), 50.0, 1e-9),
          "a curve's end is held past it, never more than theta");
  }
  check(near(tt.starve_tau_ns, 160, 1e-12), "a fit without starve_tau_ns takes 160 ns");
  check(near(read_fit(edited_fit("beta", "beta = 0.68\nstarve_tau_ns = 240")).starve_tau_ns, 240, 1e-12),
        "starve_tau_ns read from the fit");
  check(throws([] { read_fit(edited_fit("beta", "beta = 0.68\nstarve_tau_ns = 0")); }) &&
            throws([] { read_fit(edited_fit("beta", "beta = 0.68\nstarve_tau_ns = -5")); }),
        "a starve_tau_ns not positive fails");
  Codes codes = nearest_codes(tt, 4e9);
  check(codes.band == 10 && codes.trim == 51, "4 GHz codes: band 10, trim 51");

  write_fit("build/tests/fit_round.txt", tt);
  CornerFit round = read_fit("build/tests/fit_round.txt");
  check(fit_figures(round) == fit_figures(tt), "write_fit then read_fit gives the same fit");

  {
    FitFigures bench = fit_figures(tt);
    bench["fmax_ghz"] = 6.05;
    bench["lock_us"] = 5.0;
    check(throws([&] { fit_from_figures("tt", bench); }), "a fit with a bench's other figures fails");
    FitFigures chosen = select_fit_figures(bench);
    check(chosen == fit_figures(tt) && fit_figures(fit_from_figures("tt", chosen)) == fit_figures(tt),
          "select_fit_figures keeps the fit's figures and drops the others");
  }
  check(throws([] { read_fit(kCases + "no_such_fit.txt"); }), "a missing fit file fails");
  check(throws([] { read_fit(edited_fit("s_vdd", "")); }), "a fit without s_vdd fails");
  check(throws([] { read_fit(edited_fit("f_ghz_b7_t128", "")); }), "a fit with a hole in the table fails");
  check(throws([] { read_fit(edited_fit("s_vdd", "s_vdd = -0.7.6")); }), "a garbled value fails");
  check(throws([] { read_fit(edited_fit("s_vdd", "s_vdd -0.76")); }), "a line without = fails");
  check(throws([] { read_fit(edited_fit("beta", "beta = 0.68\nbeta = 0.7")); }), "a repeated key fails");
  check(throws([] { read_fit(edited_fit("beta", "beta = 0.68\nbta = 0.7")); }), "an unknown key fails");
  check(throws([] { read_fit(edited_fit("ptc_corr_ps_p20", "ptc_corr_ps_p20 = -12.25")); }),
        "a transfer curve of the wrong sign fails");
  check(throws([] { read_fit(edited_fit("ptc_corr_ps_m40", "")); }), "a transfer curve short of -40 ps fails");
  check(throws([] { read_fit(edited_fit("ptc_corr_ps_p2", "ptc_corr_ps_q2 = 1.35")); }),
        "a garbled transfer-curve key fails");
  check(throws([] { read_fit(edited_fit("f_ghz_b3_t192", "f_ghz_b3_t192 = 1.0")); }),
        "a table that falls with trim fails");
  check(throws([] { read_fit(edited_fit("corner", "")); }), "a fit without its corner fails");

  std::cout << "--- free-running ring" << std::endl;
  // Trim 61 runs 10 LSB fast: DIV gains Tref (1 - N fref / f) on the strobe every cycle; trim 41 loses it
  for (int trim : {61, 41}) {
    ModelOptions o = fixed_codes(10, trim, 12);
    o.injection = false;
    ModelRun run = run_model(tt, o);
    double f = fit_frequency(tt, 10, trim);
    double expected = -kRef * (1 - 16 / (kRef * f)) * 1e12;
    bool ok = true;
    for (int k = 3; k < 10; ++k) ok &= near(run.cycles[k + 1].phase_ps - run.cycles[k].phase_ps, expected, 1e-3);
    double spacing = run.ring_edges[20] - run.ring_edges[19];
    std::ostringstream name;
    name << "trim " << trim << ": drift " << run.cycles[5].phase_ps - run.cycles[4].phase_ps << " ps a cycle, "
         << expected << " expected, edge spacing 1/f";
    check(ok && near(spacing, 1 / f, 1e-16), name.str());
  }

  std::cout << "--- sampler deciding at or before its clock" << std::endl;
  {
    // A sampler that balances 0.5 ps before REFB runs and reads DIV against that instant: a slow free-running
    // ring whose DIV drifts through it turns EARLY on where DIV passes the decision, not REFB
    CornerFit early_fit = tt;
    early_fit.strobe_delay_ps = 0;
    early_fit.sampler_balance_ps = -0.5;
    ModelOptions o = fixed_codes(10, 41, 40);
    o.injection = false;
    ModelRun run = run_model(early_fit, o);
    bool ok = true;
    int early = 0, late = 0;
    for (size_t k = 1; k < run.cycles.size(); ++k) {
      const auto& c = run.cycles[k];
      if (!std::isfinite(c.phase_ps) || std::fabs(c.phase_ps + 0.5) < 0.2) continue;
      // phase is DIV minus the strobe (REFB here); EARLY when DIV rose before REFB - 0.5 ps
      ok &= c.early == (c.phase_ps < -0.5 ? 1 : 0);
      (c.early ? early : late) += 1;
    }
    check(ok && early > 0 && late > 0, "EARLY follows DIV against REFB less 0.5 ps (" + std::to_string(early) +
                                           " early, " + std::to_string(late) + " late)");
    CornerFit far = tt;
    far.strobe_delay_ps = 0;
    far.sampler_balance_ps = -25;
    check(throws([&] { run_model(far, fixed_codes(10, 61, 4)); }), "a decision 25 ps before its clock fails");
  }

  std::cout << "--- divider start states" << std::endl;
  {
    bool same = true;
    double first = 0;
    for (int start = 0; start < 16; ++start) {
      ModelOptions o = fixed_codes(10, 51, 20);
      o.div_start = start;
      o.ring_start_ps = start * 13.0;
      ModelRun run = run_model(tt, o);
      double phase = run.cycles[19].phase_ps;
      if (start == 0) first = phase;
      same &= std::isfinite(phase) && near(phase, first, 0.05) && run.cycles[19].ring_edges == 16;
    }
    check(same, "SYNC aligns DIV to the strobe from all 16 divider start states");
  }

  std::cout << "--- trim kick" << std::endl;
  // sl_ctrl holds the codes (tracking off) and TRIM is written at cycle 40: a step up moves the ring's
  // next edges 1.79 ps earlier than the same step with no kick, a step down later
  for (int trim : {52, 50}) {
    ModelOptions o;
    o.logic = true;
    o.preset_start = true;
    o.preset_ctrl = 0x21;
    o.band = 10;
    o.trim = 51;
    o.cycles = 44;
    o.writes = {{40, 3, trim}};
    CornerFit quiet = tt;
    quiet.trim_kick_ps = 0;
    ModelRun kicked = run_model(tt, o), plain = run_model(quiet, o);
    double t_write = 40 * kRef + 10e-12;
    size_t j = 0;
    while (j < kicked.ring_edges.size() && kicked.ring_edges[j] < t_write) ++j;
    bool same_before = j > 0 && j + 1 < kicked.ring_edges.size() && kicked.ring_edges.size() == plain.ring_edges.size() &&
                       kicked.ring_edges[j - 1] == plain.ring_edges[j - 1];
    double shift = same_before ? (kicked.ring_edges[j + 1] - plain.ring_edges[j + 1]) * 1e12 : 0;
    double expected = trim > 51 ? -1.79 : 1.79;
    check(same_before && kicked.cycles[41].trim == trim && near(shift, expected, 1e-6),
          "trim 51 to " + std::to_string(trim) + ": edges move " + std::to_string(shift) + " ps");
  }

  std::cout << "--- step on a plain injection" << std::endl;
  {
    CornerFit plain = linear_fit(0.68);
    for (double step : {20.0, -20.0}) {
      ModelOptions o = fixed_codes(10, 51, 40);
      o.ref_step_ps = step;
      o.ref_step_cycle = 20;
      ModelRun run = run_model(plain, o);
      double base = run.cycles[19].phase_ps;
      double d0 = run.cycles[20].phase_ps - base, d1 = run.cycles[21].phase_ps - base,
             d2 = run.cycles[22].phase_ps - base;
      std::ostringstream name;
      name << "step " << step << " ps: " << d0 << ", " << d1 << ", " << d2 << " ps, ratio " << d1 / d0 << ", "
           << d2 / d1 << " (1 - beta = 0.32)";
      check(near(d0, -step, 1e-3) && near(d1 / d0, 0.32, 1e-4) && near(d2 / d1, 0.32, 1e-3), name.str());
      std::vector<double> phase;
      for (const auto& c : run.cycles) phase.push_back(c.phase_ps);
      DecayFit decay = fit_decay(phase, 20);
      check(near(decay.tau_cycles, -1 / std::log(0.32), 0.01) && near(decay.peak_ps, -0.32 * step, 0.01),
            "decay fit: tau " + std::to_string(decay.tau_cycles) + " cycles (0.878), peak " + std::to_string(decay.peak_ps) +
                " ps, what the first correction leaves");
    }
  }

  std::cout << "--- step on the tt transfer curve" << std::endl;
  // +20 ps on REF leaves the ring 20 ps early: 12.25 ps corrected; -20 ps: 13.63 ps
  for (double step : {20.0, -20.0}) {
    ModelOptions o = fixed_codes(10, 51, 50);
    o.ref_step_ps = step;
    o.ref_step_cycle = 40;
    ModelRun run = run_model(tt, o);
    double base = run.cycles[39].phase_ps;
    double d1 = run.cycles[41].phase_ps - base;
    double expected = step > 0 ? -20 + 12.25 : 20 - 13.63;
    check(near(d1, expected, 0.01), "step " + std::to_string(step) + " ps: " + std::to_string(d1) +
                                        " ps after one cycle, " + std::to_string(expected) + " expected");
  }

  std::cout << "--- supply ripple" << std::endl;
  // The recurrence e(k+1) = (1 - beta) e(k) + S / VDD x (integral of v over period k), theta as e
  {
    CornerFit plain = linear_fit(0.68);
    Ripple ripple{5e-3, 20e6, 0.3};
    ModelOptions o = fixed_codes(10, 51, 300);
    o.ripple = ripple;
    ModelRun run = run_model(plain, o);
    double low = 1e9, high = -1e9;
    for (int k = 100; k < 300; ++k) {
      low = std::min(low, run.cycles[k].theta_ps);
      high = std::max(high, run.cycles[k].theta_ps);
    }
    double model_pp = high - low;

    double w = 2 * M_PI * ripple.freq_hz, e = 0, rlow = 1e9, rhigh = -1e9, slow = 1e9, shigh = -1e9, es = 0;
    for (int k = 0; k < 300; ++k) {
      double a = run.cycles[k].t_ref, b = a + kRef;
      double integral = ripple.amplitude_v / w * (std::cos(w * a + ripple.phase_rad) - std::cos(w * b + ripple.phase_rad));
      double sampled = kRef * ripple.amplitude_v * std::sin(w * a + ripple.phase_rad);
      e = (1 - 0.68) * e + plain.s_vdd / plain.vdd * integral * 1e12;
      es = (1 - 0.68) * es + plain.s_vdd / plain.vdd * sampled * 1e12;
      if (k >= 100) {
        rlow = std::min(rlow, e);
        rhigh = std::max(rhigh, e);
        slow = std::min(slow, es);
        shigh = std::max(shigh, es);
      }
    }
    double predicted = rhigh - rlow, sampled_pp = shigh - slow;
    std::ostringstream name;
    name << "ripple 5 mV 20 MHz, S -0.76, beta 0.68: theta p-p " << model_pp << " ps, recurrence " << predicted
         << " ps (" << sampled_pp << " with v sampled)";
    check(near(model_pp, predicted, 0.005 * predicted) && near(model_pp, sampled_pp, 0.03 * sampled_pp), name.str());

    CornerFit half = plain;
    half.s_vdd = plain.s_vdd / 2;
    ModelRun run_half = run_model(half, o);
    low = 1e9;
    high = -1e9;
    for (int k = 100; k < 300; ++k) {
      low = std::min(low, run_half.cycles[k].theta_ps);
      high = std::max(high, run_half.cycles[k].theta_ps);
    }
    check(near(high - low, model_pp / 2, 0.01 * model_pp), "half the sensitivity gives half the p-p");
  }


  std::cout << "--- closed loop under ripple" << std::endl;
  // With sl_ctrl tracking, the output's p-p TIE is the recurrence's p-p plus at most the quiet loop's dither
  {
    CornerFit plain = linear_fit(0.68);
    std::ostringstream quiet_out, out, half_out;
    double full = model_sij_pp_ps(plain, out);
    CornerFit half = plain;
    half.s_vdd = plain.s_vdd / 2;
    double halved = model_sij_pp_ps(half, half_out);
    CornerFit still = plain;
    still.s_vdd = 0;
    double quiet = model_sij_pp_ps(still, quiet_out);
    // The recurrence's p-p with v over each period, from the fixed-code test above: 58.24 ps
    check(full >= 58.24 - 0.5 && full <= 58.24 + quiet + 0.5,
          "sij_pp_ps " + std::to_string(full) + " ps: recurrence 58.24 ps plus the quiet dither " + std::to_string(quiet));
    check(halved >= 29.12 - 0.5 && halved <= 29.12 + quiet + 0.5, "half the sensitivity: sij_pp_ps " + std::to_string(halved));
    check(out.str().find("sij_pp_ps = ") != std::string::npos && out.str().find("sij_dj_pp_ps = ") != std::string::npos,
          "the ripple run prints sij_pp_ps and sij_dj_pp_ps");
  }

  std::cout << "--- noise" << std::endl;
  // Free-running with 1 ps per cycle: the period's spread is 1 ps, the same seed repeats, another differs
  {
    CornerFit noisy = tt;
    noisy.jitter_sigma_ps = 1.0;
    ModelOptions o = fixed_codes(10, 51, 260);
    o.injection = false;
    o.noise = true;
    o.seed = 7;
    ModelRun a = run_model(noisy, o), b = run_model(noisy, o);
    o.seed = 8;
    ModelRun c = run_model(noisy, o);
    double mean = 0, square = 0;
    int count = 0;
    for (size_t j = 1; j < a.ring_edges.size(); ++j) {
      double p = (a.ring_edges[j] - a.ring_edges[j - 1]) * 1e12;
      mean += p;
      square += p * p;
      ++count;
    }
    mean /= count;
    double sigma = std::sqrt(square / count - mean * mean);
    check(count > 4000 && near(sigma, 1.0, 0.05), "period spread " + std::to_string(sigma) + " ps for 1 ps a cycle");
    check(a.ring_edges == b.ring_edges && a.ring_edges != c.ring_edges, "the seed fixes the noise");
  }

  std::cout << "--- starve-line filter" << std::endl;
  // Free-running, trim 51 to 91 at cycle 20 (REF falling edge at 80 ns). Bypass closed: the new frequency at
  // once; filter in: f_new + (f_old - f_new) exp(-t / tau), with tau 160 ns and 80 ns
  for (double tau : {0.0, 160.0, 80.0}) {
    CornerFit fit = tt;
    fit.trim_kick_ps = 0;
    if (tau > 0) fit.starve_tau_ns = tau;
    ModelOptions o = fixed_codes(10, 51, 140);
    o.injection = false;
    o.filter = tau > 0;
    o.trim_step_cycle = 20;
    o.trim_step_to = 91;
    ModelRun run = run_model(fit, o);
    double f_old = fit_frequency(fit, 10, 51), f_new = fit_frequency(fit, 10, 91), t_step = 20 * kRef;
    bool ok = run.ring_edges.size() > 100;
    double worst = 0;
    for (double after : {10e-9, 80e-9, 160e-9, 320e-9}) {
      size_t j = 0;
      while (j + 1 < run.ring_edges.size() && run.ring_edges[j] < t_step + after) ++j;
      double f = 1 / (run.ring_edges[j] - run.ring_edges[j - 1]);
      double t_mid = 0.5 * (run.ring_edges[j] + run.ring_edges[j - 1]) - t_step;
      double expected = tau > 0 ? f_new + (f_old - f_new) * std::exp(-t_mid / (tau * 1e-9)) : f_new;
      worst = std::max(worst, std::fabs(f - expected) / (f_new - f_old));
    }
    ok &= worst < 0.01;
    check(ok, "trim 51 to 91, " + (tau > 0 ? "filter in, tau " + std::to_string(static_cast<int>(tau)) + " ns" : std::string("bypass closed")) +
                  ": the ring's frequency within " + std::to_string(worst * 100) + "% of the step from the pole's");
  }
  {
    // The filter in turns the trim kick into the ramp: no edge moves at the step
    ModelOptions o = fixed_codes(10, 51, 30);
    o.injection = false;
    o.filter = true;
    o.trim_step_cycle = 20;
    o.trim_step_to = 52;
    CornerFit quiet = tt;
    quiet.trim_kick_ps = 0;
    ModelRun kicked = run_model(tt, o), plain = run_model(quiet, o);
    check(kicked.ring_edges == plain.ring_edges, "with the filter in a trim step has no kick");
  }

  std::cout << "--- lock from reset" << std::endl;
  // The worst over N is the largest of the printed N, and lies between the fixed waits and the run's limit
  {
    std::ostringstream out;
    double worst = model_lock_us(tt, out);
    std::istringstream lines(out.str());
    std::string line;
    double largest = 0;
    int largest_n = 0, worst_n = -1, count = 0;
    while (std::getline(lines, line)) {
      int n = 0;
      double value = 0;
      if (std::sscanf(line.c_str(), "lock_us_n%d = %lf", &n, &value) == 2) {
        ++count;
        if (value > largest) {
          largest = value;
          largest_n = n;
        }
      }
      std::sscanf(line.c_str(), "lock_worst_n = %d", &worst_n);
    }
    std::cout << out.str();
    check(count == 9 && worst == largest && worst_n == largest_n, "lock_us is the worst of the nine N");
    check(worst > 72 * 0.004 && worst < 4000 * 0.004, "lock_us lies between the bias and reset waits and the run's limit");
  }
  // A table that no band can bring to 4.5 GHz: every start at N = 18 fails, and so must the figure
  {
    CornerFit slow = tt;
    for (auto& band : slow.f_ghz)
      for (auto& f : band) f *= 0.7;
    std::ostringstream out;
    check(throws([&] { model_lock_us(slow, out, 1500); }), "lock time fails when a target lies outside every band");
    check(out.str().find("lock_us = ") == std::string::npos, "and prints no lock_us");
  }

  std::cout << "--- long settled run" << std::endl;
  {
    // Edges on a 250 ps grid, one 2 ps late in the third REF window and one 1 ps early in the fifth
    std::vector<double> edges, windows;
    for (int j = 0; j < 16 * 8; ++j) edges.push_back(1e-9 + j * 250e-12 + (j == 40 ? 2e-12 : 0) + (j == 70 ? -1e-12 : 0));
    for (int w = 0; w <= 8; ++w) windows.push_back(1e-9 - 125e-12 + w * 4e-9);
    check(near(window_dj(edges, windows, 250e-12), 2e-12, 0.05e-12), "window jitter: 2 ps, the largest p-p within a window");
    check(throws([&] { window_dj({}, windows, 250e-12); }) && throws([&] { window_dj(edges, {1e-9}, 250e-12); }),
          "window jitter without edges or windows fails");
    std::ostringstream out;
    LongRun r = model_long_run(tt, out);
    std::cout << out.str();
    check(r.cycles == 100000 && r.lol_events == 0 && r.trim_span <= 1 && r.steps > 0,
          "100,000 cycles with noise: no loss of lock, the trim within two adjacent codes");
    check(r.nominal_dj_pp_ps > 0.1 && r.nominal_dj_pp_ps < 4.5 && out.str().find("model_dj_pp_ps = ") != std::string::npos &&
              out.str().find("model_long_trim_span = ") != std::string::npos,
          "the nominal DJ printed, within the plan's 4.5 ps on the typical fit");
    check(throws([&] { model_long_run(tt, out, 600, 600); }), "a run too short to judge fails");
  }

  std::cout << "--- decay fit" << std::endl;
  {
    // Step at cycle 10; from cycle 11 on the error is 2 + 15 exp(-(k - 11) / 1.5), a tracking dither after 18
    std::vector<double> e(30, 2.0);
    e[10] = 30;
    for (int k = 11; k < 30; ++k) e[k] = 2.0 + 15.0 * std::exp(-(k - 11) / 1.5);
    DecayFit d = fit_decay(e, 10);
    check(near(d.tau_cycles, 1.5, 0.001) && near(d.peak_ps, 15, 0.001) && near(d.settled_ps, 2, 0.001) && d.points == 8,
          "known decay: tau 1.5 cycles, peak +15 ps from the second edge (the first edge's 28 ps left out), 8 cycles fitted");
    std::vector<double> g(60, 2.0);
    for (int k = 11; k < 60; ++k) g[k] = 2.0 - 15.0 * std::exp(-(k - 11) / 3.0) + ((k / 3) % 2 ? 1.0 : -1.0) * (k > 22);
    DecayFit n = fit_decay(g, 10);
    check(near(n.tau_cycles, 3.0, 0.02) && near(n.peak_ps, -15, 0.01),
          "known decay: tau 3 cycles, peak -15 ps, a later +-1 ps dither outside the fit: " + std::to_string(n.tau_cycles));
    // The peak is the largest error from the second edge on: a tracking answer larger than the first edge's
    std::vector<double> h = e;
    h[24] = -20;
    check(near(fit_decay(h, 10).peak_ps, -22, 0.01), "a later error larger than the decay's is the peak");
    std::vector<double> end_cut = e;
    for (int k = 20; k < 30; ++k) end_cut[k] = 100;
    check(near(fit_decay(end_cut, 10, 20).tau_cycles, 1.5, 0.001), "the fit ends at end_index (a second step's cycle)");
    check(throws([&] { fit_decay(end_cut, 10, 17); }), "fewer than 8 cycles after the step fail");
    check(throws([&] { fit_decay(std::vector<double>(e.begin(), e.begin() + 17), 10); }), "a series too short fails");
    e[14] = std::nan("");
    check(throws([&] { fit_decay(e, 10); }), "a cycle without a phase fails the decay fit");
    std::vector<double> flat(30, 2.0);
    check(throws([&] { fit_decay(flat, 10); }), "no decay fails the decay fit");
    std::vector<double> growing(30, 2.0);
    for (int k = 11; k < 30; ++k) growing[k] = 2.0 + 0.5 * std::exp((k - 11) / 3.0);
    check(throws([&] { fit_decay(growing, 10); }), "a growing error fails the decay fit");
  }

  std::cout << "--- step comparison sees the injection and the tracking (C6)" << std::endl;
  {
    // The loop bench's run on the model: resume path from the 4 GHz codes, aligned start, a step at cycle 8 of
    // 28, +20 and -20 ps each in its own run. Against the nominal model, beta times 0.8 (every correction of
    // the curve), or half the tracking gain (the trim's LSB halved about the start code), moves the figures.
    Codes start = nearest_codes(tt, 4e9);
    auto variant = [&](int kind) {
      CornerFit v = tt;
      if (kind == 1)
        for (auto& c : v.ptc_corr_ps) c *= 0.8;
      if (kind == 2) {
        double at = std::log(fit_frequency(tt, start.band, start.trim) * 1e-9);
        for (auto& row : v.f_ghz)
          for (auto& f : row) f = std::exp(at + 0.5 * (std::log(f) - at));
      }
      return v;
    };
    double worst[3][2] = {{0, 0}, {0, 0}, {0, 0}};
    for (int sign = 0; sign < 2; ++sign) {
      StepSetup setup;
      setup.band = start.band;
      setup.trim = start.trim;
      setup.step_ps = sign ? -20 : 20;
      setup.step_cycle = 8;
      setup.cycles = 28;
      setup.aligned_start = true;
      std::ostringstream quiet;
      DecayFit nominal = model_step_response(tt, setup, quiet).decay;
      for (int kind = 1; kind < 3; ++kind) {
        StepComparison c = compare_step(model_step_response(variant(kind), setup, quiet).decay, nominal, quiet);
        worst[kind][sign] = std::max(std::fabs(c.settle_err_pct), std::fabs(c.peak_err_pct));
        std::cout << "  " << (kind == 1 ? "beta x 0.8" : "half tracking gain") << ", step " << setup.step_ps
                  << " ps: settle_err_pct " << c.settle_err_pct << ", peak_err_pct " << c.peak_err_pct << "\n";
      }
    }
    check(worst[1][0] > 20 && worst[1][1] > 20, "beta x 0.8 moves a figure past 20% at both signs");
    // The tracking answers with a code or two on top of the injection's decay, and where the step falls in the
    // trim's dither sets how much: at this start it shows at one sign only, which the bench's two signs cover
    check(std::max(worst[2][0], worst[2][1]) > 20, "half the tracking gain moves a figure past 20% at one sign at least");
    {
      // Both steps in one run: +20 ps at 8, -20 ps (REF back) at 18
      StepSetup two;
      two.band = start.band;
      two.trim = start.trim;
      two.step_cycle = 8;
      two.second_step_ps = -20;
      two.second_step_cycle = 18;
      two.cycles = 28;
      two.aligned_start = true;
      std::ostringstream quiet;
      StepResponse first = model_step_response(tt, two, quiet);
      two.fit_second = true;
      StepResponse second = model_step_response(tt, two, quiet);
      check(first.phase_ps == second.phase_ps && first.decay.peak_ps < 0 && second.decay.peak_ps > 0,
            "two steps in one run: the first fitted up to the second, the second to the end, signs opposite");
      two.second_step_cycle = 6;
      check(throws([&] { model_step_response(tt, two, quiet); }), "a second step before the first fails");
    }
  }

  {
    DecayFit model{1.2, -18, 0, 3}, transistor{1.0, -20, 0, 3};
    std::ostringstream out;
    StepComparison c = compare_step(model, transistor, out);
    check(near(c.settle_err_pct, 20, 1e-9) && near(c.peak_err_pct, 10, 1e-9), "step comparison: +20% settling, +10% peak");
    check(throws([&] { compare_step(model, DecayFit{}, out); }), "a missing transistor decay fails the comparison");
    // A model faster and shallower than the transistors: negative errors, printed as their size
    std::ostringstream fast_out;
    StepComparison fast = compare_step(DecayFit{0.7, -25, 0, 3}, transistor, fast_out);
    check(near(fast.settle_err_pct, -30, 1e-9) && near(fast.peak_err_pct, -25, 1e-9) &&
              fast_out.str().find("settle_err_pct = 30\n") != std::string::npos &&
              fast_out.str().find("peak_err_pct = 25\n") != std::string::npos &&
              fast_out.str().find("settle_err_signed_pct = -30\n") != std::string::npos,
          "a model 30% fast and 25% deep prints settle_err_pct 30 and peak_err_pct 25, signed beside");
  }

  std::cout << "--- loop bench: the injection run's curve" << std::endl;
  // A free ring of 250 ps, NINJ 30 ps after CKDIV; seven injections whose replica falls 40 ps after REFB,
  // each correcting 0.6 x (instant - free edge - 5 ps): the curve's zero is REFB + 35 ps
  auto synthetic = [](std::vector<double> offsets_ps, bool drop_edge) {
    const double T = 250e-12, lead = 30e-12, replica = 40e-12, zero = 5e-12, beta = 0.6;
    CoreEdges e;
    std::vector<double> refb;
    for (size_t j = 0; j < offsets_ps.size(); ++j) refb.push_back(2e-9 + 4 * T * j);
    double shift = 0;
    size_t next = 0;
    for (int k = 0; k < 60; ++k) {
      double ck = 0.2e-9 + k * T + shift;
      double fall = ck + lead;
      // the REFB edge placed so that its replica instant meets this edge at the given offset
      if (next < refb.size() && fall > refb[next] - T / 2) {
        double instant = fall + offsets_ps[next] * 1e-12;
        double r = instant - replica;
        e.refb_rise.push_back(r);
        e.replica_fall.push_back(instant);
        e.strobe_rise.push_back(r + 60e-12);
        double correction = beta * (instant - fall - zero);
        shift += correction;
        fall += correction;
        ck += correction;
        ++next;
      }
      e.ckdiv_rise.push_back(ck);
      if (!(drop_edge && k == 30)) e.ninj_fall.push_back(fall);
      if (k % 16 == 5) e.div_rise.push_back(ck + 25e-12);
    }
    return e;
  };
  {
    CoreCurve c = measure_core_curve(synthetic({0, 4, -4, 10, 18, 26, -12}, false), 0.2e-9);
    bool curve_ok = c.curve.size() == 7;
    for (const auto& q : c.curve) curve_ok &= near(q.correction, 0.6 * q.theta, 1e-15);
    check(near(c.period, 250e-12, 1e-16) && near(c.ckdiv_lead, 30e-12, 1e-16), "free period 250 ps, CKDIV leads NINJ by 30 ps");
    check(near(c.ptc_zero, 35e-12, 1e-16) && near(c.beta, 0.6, 1e-9),
          "curve's zero REFB + 35 ps, beta 0.6: " + std::to_string(c.ptc_zero * 1e12) + " ps, " + std::to_string(c.beta));
    check(curve_ok && near(c.curve.front().theta, -17e-12, 1e-16) && near(c.curve.back().theta, 21e-12, 1e-16),
          "theta about the zero, -17 to +21 ps, a later edge for a positive theta");
    check(near(c.strobe_delay, 60e-12, 1e-16) && near(c.div_delay, 25e-12, 1e-16), "strobe 60 ps after REFB, DIV 25 ps after CKDIV");
    bool ckdiv_ok = c.ckdiv_curve.size() == c.curve.size();
    for (size_t i = 0; ckdiv_ok && i < c.curve.size(); ++i)
      ckdiv_ok = near(c.ckdiv_curve[i].theta, c.curve[i].theta, 1e-16) &&
                 near(c.ckdiv_curve[i].correction, c.curve[i].correction, 1e-16);
    check(ckdiv_ok, "a ring that takes the whole pull at the injected edge: the CKDIV edge after it moves by the correction");
    {
      // A CKDIV edge after each injected NINJ edge that has seen 2 ps less of the pull than the ring's later edges
      CoreEdges lagging = synthetic({0, 4, -4, 10, 18, 26, -12}, false);
      for (double r : lagging.replica_fall) {
        auto fall = std::lower_bound(lagging.ninj_fall.begin(), lagging.ninj_fall.end(), r - 62.5e-12);
        *std::lower_bound(lagging.ckdiv_rise.begin(), lagging.ckdiv_rise.end(), *fall) -= 2e-12;
      }
      CoreCurve l = measure_core_curve(lagging, 0.2e-9);
      bool lag_ok = l.ckdiv_curve.size() == l.curve.size();
      for (size_t i = 0; lag_ok && i < l.curve.size(); ++i)
        lag_ok = near(l.ckdiv_curve[i].correction, l.curve[i].correction - 2e-12, 1e-16);
      check(lag_ok, "a CKDIV edge 2 ps short of the pull after each injection: the CKDIV curve 2 ps below the correction");
    }
    check(throws([&] { measure_core_curve(synthetic({0, 4, -4, 10, 18, 26, -12}, true), 0.2e-9); }),
          "a NINJ edge missing after an injection fails");
    check(throws([&] { measure_core_curve(CoreEdges{}, 0.2e-9); }), "an injection run without REFB fails");
    {
      // The replica falling a fraction of a ps before REFB rises, as at ss_cold, is the same injection
      CoreEdges early = synthetic({0, 4, -4, 10, 18, 26, -12}, false);
      for (auto& r : early.refb_rise) r += 40.5e-12;
      for (auto& s : early.strobe_rise) s += 40.5e-12;
      CoreCurve d = measure_core_curve(early, 0.2e-9);
      check(d.curve.size() == 7 && near(d.ptc_zero, -5.5e-12, 1e-16) && near(d.beta, 0.6, 1e-9),
            "a replica falling 0.5 ps before REFB: zero at REFB - 5.5 ps, beta 0.6");
    }
    {
      // Only one point within 5.5 ps of the zero (at ss_cold the zero lay 6 ps off tt's): beta from the nearest
      // point on each side
      CoreCurve wide = measure_core_curve(synthetic({-15, 12, 5.5, 17, 26, -9, 30}, false), 0.2e-9);
      check(near(wide.beta, 0.6, 1e-9) && near(wide.beta_span, 14e-12, 1e-16),
            "one point near the zero: beta 0.6 from the points 14 ps below and 0.5 ps above it");
    }
    check(throws([&] { measure_core_curve(synthetic({10, 12, 14, 16, 18, 20, 22}, false), 0.2e-9); }),
          "a curve that never crosses zero fails");
  }

  std::cout << "--- loop bench: the step fit and the comparison" << std::endl;
  {
    // The tt fit's curve, zero and paths at band 10 trim 51, with the trim kick left out as the step fit does
    CornerFit full = tt;
    full.trim_kick_ps = 0;
    CoreCurve c;
    for (size_t i = 0; i < tt.ptc_theta_ps.size(); ++i) c.curve.push_back({tt.ptc_theta_ps[i] * 1e-12, tt.ptc_corr_ps[i] * 1e-12});
    c.ptc_zero = tt.ptc_zero_ps * 1e-12;
    c.beta = tt.beta;
    c.strobe_delay = tt.strobe_delay_ps * 1e-12;
    c.div_delay = tt.div_delay_ps * 1e-12;
    c.ckdiv_lead = tt.ckdiv_lead_ps * 1e-12;
    TunePoint tp{10, 51, fit_frequency(tt, 10, 51)};
    double lsb = std::log(fit_frequency(tt, 10, 52) / fit_frequency(tt, 10, 51));
    CornerFit step = step_fit("tt", tt.vdd, tp, lsb, c, tt.sampler_balance_ps * 1e-12);
    check(near(fit_frequency(step, 10, 51), tp.f, 1) && near(fit_frequency(step, 10, 40), fit_frequency(tt, 10, 40), 1e3),
          "the step fit's band 10 follows the table's line through trim 51");
    check(throws([&] { fit_frequency(step, 9, 51); }) && throws([&] { fit_frequency(step, 11, 51); }),
          "the step fit holds no other band, and reading one fails");
    check(throws([&] { step_fit("tt", tt.vdd, tp, 0, c, 0); }), "a step fit without the trim's step fails");

    // The step fit's file reads back as a step fit (the loop_model command reads it), its other bands absent
    {
      std::string path = "build/tests/step_fit_readback.txt";
      write_fit(path, step);
      CornerFit back = read_fit(path, true);
      check(near(fit_frequency(back, 10, 51), tp.f, 1) && throws([&] { fit_frequency(back, 9, 51); }) &&
                back.ptc_theta_ps == step.ptc_theta_ps,
            "the step fit's file reads back as a step fit: band 10 as written, band 9 absent, the same curve");
      check(throws([&] { read_fit(path, false); }), "read as a full fit, the step fit's file fails (its NaN bands)");
      FitFigures partly = fit_figures(step);
      partly["f_ghz_b9_t64"] = 4.0;
      check(throws([&] { fit_from_figures("tt", partly, true); }), "a step fit with a band NaN at some trims only fails");
      FitFigures none = fit_figures(step);
      for (int t : CornerFit::kTrimPoints) none["f_ghz_b10_t" + std::to_string(t)] = std::nan("");
      check(throws([&] { fit_from_figures("tt", none, true); }), "a step fit without a whole band fails");
      std::remove(path.c_str());
    }

    // The full fit's step as the transistor run: the step fit gives the same response, errors 0
    StepSetup setup;
    setup.band = 10;
    setup.trim = 51;
    setup.step_cycle = 8;
    setup.cycles = 28;
    setup.aligned_start = true;
    std::ostringstream quiet;
    std::vector<double> reference = model_step_response(full, setup, quiet).phase_ps;
    std::ostringstream out;
    StepComparison same = compare_with_model(step, tp, reference, 8, 20, out);
    check(near(same.settle_err_pct, 0, 1e-6) && near(same.peak_err_pct, 0, 1e-6),
          "the step fit repeats the full fit's step: " + std::to_string(same.settle_err_pct) + "%, " +
              std::to_string(same.peak_err_pct) + "%");
    check(out.str().find("settle_err_pct = ") != std::string::npos && out.str().find("peak_err_pct = ") != std::string::npos &&
              out.str().find("transistor_step_tau_cycles = ") != std::string::npos,
          "the comparison prints settle_err_pct, peak_err_pct and the transistor run's decay");

    // A transistor response twice as deep about its settled value: the model's peak, of the same sign, is half
    // as deep, +50%; one that decays with twice the model's tau from the same first error makes the model's tau
    // short by half, -50%
    DecayFit base = fit_decay(reference, 8);
    std::vector<double> deeper = reference, slower = reference;
    for (int k = 8; k < 28; ++k) {
      double d = reference[k] - base.settled_ps;
      deeper[k] = base.settled_ps + 2 * d;
    }
    for (int k = 9; k < 28; ++k)
      slower[k] = base.settled_ps + (reference[9] - base.settled_ps) * std::exp(-(k - 9) / (2 * base.tau_cycles));
    StepComparison deep = compare_with_model(step, tp, deeper, 8, 20, quiet);
    check(near(deep.peak_err_pct, 50, 1e-6),
          "a transistor peak twice as deep, the model's half as deep: peak_err_pct +" + std::to_string(deep.peak_err_pct));
    DecayFit slow_fit = fit_decay(slower, 8);
    StepComparison slow = compare_with_model(step, tp, slower, 8, 20, quiet);
    check(near(slow_fit.tau_cycles, 2 * base.tau_cycles, 1e-3) && near(slow.settle_err_pct, -50, 0.1),
          "a transistor decay slower than the model's: settle_err_pct " + std::to_string(slow.settle_err_pct));
    std::vector<double> holed = reference;
    holed[12] = std::nan("");
    check(throws([&] { compare_with_model(step, tp, holed, 8, 20, quiet); }), "a transistor cycle without a phase fails");
    check(throws([&] { compare_with_model(step, tp, std::vector<double>(reference.begin(), reference.begin() + 12), 8, 20, quiet); }),
          "a transistor run too short after the step fails");

    // Both steps in one run, as the loop bench runs them: the full fit's schedule as the transistor run gives
    // errors 0; a second step twice as deep on the transistor side is the worse of the two, +50% each way
    StepSetup two = setup;
    two.step_cycle = 8;
    two.second_step_ps = -20;
    two.second_step_cycle = 18;
    std::vector<double> both = model_step_response(full, two, quiet).phase_ps;
    std::ostringstream both_out;
    StepComparison none = compare_steps_with_model(step, tp, both, 8, 18, 20, both_out);
    check(near(none.settle_err_pct, 0, 1e-6) && near(none.peak_err_pct, 0, 1e-6),
          "both steps of the full fit repeat on the step fit: " + std::to_string(none.settle_err_pct) + "%, " +
              std::to_string(none.peak_err_pct) + "%");
    check(both_out.str().find("settle_err_pct_p20 = ") != std::string::npos &&
              both_out.str().find("peak_err_pct_m20 = ") != std::string::npos,
          "each step's comparison prints with its sign's suffix");
    DecayFit second = fit_decay(both, 18);
    std::vector<double> deeper_back = both;
    for (int k = 18; k < 28; ++k) deeper_back[k] = second.settled_ps + 2 * (both[k] - second.settled_ps);
    StepComparison back_worse = compare_steps_with_model(step, tp, deeper_back, 8, 18, 20, quiet);
    check(near(std::fabs(back_worse.peak_err_pct), 50, 1e-6) && near(back_worse.settle_err_pct, 0, 1e-6),
          "a second step twice as deep is the worse figure: peak " + std::to_string(back_worse.peak_err_pct) + "%");
    check(throws([&] { compare_steps_with_model(step, tp, both, 18, 8, 20, quiet); }) &&
              throws([&] { compare_steps_with_model(step, tp, both, 8, 24, 20, quiet); }),
          "steps out of order, or a second step too near the end, fail");
  }

  supply_step_tests();

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
