// Noise bench tests: kick schedule and fit, shaping by the injection, integration, tables
#include "noise.hpp"
#include "rj_estimate.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>

using namespace sealock;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& name) {
  std::cout << (ok ? "pass " : "FAIL ") << name << std::endl;
  (ok ? passed : failed)++;
}

bool near(double a, double b, double relative) { return std::fabs(a - b) <= relative * std::fabs(b); }

bool throws(const std::function<void()>& f) {
  try {
    f();
  } catch (const MeasureError&) {
    return true;
  }
  return false;
}

const double kPi = 3.14159265358979323846;

// rms^2 of white increments of one-sided PSD w (time^2/Hz over 0..1/(2T)) shaped by 1 - a z^-1, f1 to 1/(2T):
// the integral of dtheta / (1 - 2a cos theta + a^2) is 2 / (1 - a^2) atan((1 + a) / (1 - a) tan(theta / 2))
double shaped_white(double w, double a, double t_ref, double f1) {
  double lower = std::atan((1 + a) / (1 - a) * std::tan(kPi * f1 * t_ref));
  return w / (kPi * t_ref * (1 - a * a)) * (kPi / 2 - lower);
}

std::string write_file(const std::string& name, const std::string& text) {
  std::string path = "build/tests/" + name;
  std::ofstream(path) << text;
  return path;
}

}  // namespace

int main() {
  const double t_ref = 4e-9, f_half = 0.5 / t_ref;

  // Injection shaping of white frequency noise against the closed form, at two betas
  {
    const double s_y = 2.5e-14;
    auto white = [&](double) { return s_y; };
    check(near(increment_psd(white, 3e6, t_ref), s_y * t_ref * t_ref, 1e-3), "white increments: S_y T^2 after folding");
    check(near(injection_shaping(0, 0.68, t_ref), 1 / (0.68 * 0.68), 1e-12), "shaping at DC is 1 / beta^2");
    check(near(injection_shaping(f_half, 0.68, t_ref), 1 / (1.32 * 1.32), 1e-9), "shaping at half the rate");
    for (double beta : {0.68, 0.5}) {
      double expected = std::sqrt(shaped_white(s_y * t_ref * t_ref, 1 - beta, t_ref, 1e6));
      double got = locked_jitter(white, beta, t_ref, 1e6, f_half);
      check(near(got, expected, 2e-3), "locked jitter of white noise, beta " + std::to_string(beta));
    }
    double half = locked_jitter(white, 0.5, t_ref, 1e6, f_half), most = locked_jitter(white, 0.8, t_ref, 1e6, f_half);
    check(half > most * 1.05, "a weaker injection leaves more jitter");
    // Whole band: the AR(1) variance, sigma_n^2 / (1 - a^2), with sigma_n^2 = S_y T / 2
    double whole = locked_jitter(white, 0.68, t_ref, 1, f_half);
    check(near(whole * whole, s_y * t_ref / 2 / (1 - 0.32 * 0.32), 5e-3), "whole band gives the AR(1) variance");
    check(std::fabs(whole - 7.4e-12) < 0.1e-12, "2.5e-14 /Hz white is 7.4 ps at beta 0.68");
  }

  // Integration of known spectra
  {
    check(near(integrated_rms([](double) { return 2e-30; }, 1e6, 125e6), std::sqrt(2e-30 * 124e6), 1e-6),
          "flat spectrum integrates to its level times the band");
    check(near(integrated_rms([](double f) { return 1e-18 / (f * f); }, 1e6, 125e6),
               std::sqrt(1e-18 * (1 / 1e6 - 1 / 125e6)), 1e-5),
          "1/f^2 spectrum integrates in closed form");
    check(throws([] { integrated_rms([](double) { return 1.0; }, 2e6, 1e6); }), "a reversed band fails");
    check(throws([] { integrated_rms([](double) { return std::nan(""); }, 1e6, 2e6); }), "a spectrum of NaN fails");
  }

  // Impulse sensitivity times cyclostationary noise, white and flicker
  {
    CycleSource source{{1, -1, 2, 0}, {1, 1, 1, 3}, {4, 4, 4, 4}};
    check(near(isf_white(source), 1.5, 1e-12), "white: mean of h^2 times the PSD");
    check(near(isf_flicker(source), 1.0, 1e-12), "flicker: square of the mean of h sqrt(PSD)");
    CycleSource alternating{{1, -1, 1, -1}, {1, 1, 1, 1}, {1, 1, 1, 1}};
    check(isf_flicker(alternating) < 1e-30 && near(isf_white(alternating), 1, 1e-12),
          "a sensitivity with no mean converts no flicker");
  }

  // Spectrum reading and phase noise
  {
    Spectrum s{{1e6, 1e7, 1e8}, {1e-12, 1e-14, 1e-15}};
    check(near(s.at(1e6), 1e-12, 1e-9) && near(s.at(3.16227766e6), 1e-13, 1e-6), "log-log between points");
    check(near(s.at(1e9), 1e-16, 1e-6) && near(s.at(1e5), 1e-10, 1e-6), "end slopes beyond the points");
    check(std::fabs(phase_noise_dbc(1e-30, 4e9) - -95.0) < 0.05, "1e-30 s^2/Hz at 4 GHz is -95 dBc/Hz");
    check(throws([] { check_spectrum({{1e7, 1e6}, {1, 1}}, "test"); }), "descending frequencies fail");
    check(throws([] { check_spectrum({{1e6, 1e7}, {1, -1}}, "test"); }), "a negative PSD fails");
    check(throws([] { check_spectrum({{1e6}, {1}}, "test"); }), "a single point fails");
  }

  // Beta and band limits
  {
    auto white = [](double) { return 1e-14; };
    check(throws([&] { locked_jitter(white, 0, t_ref, 1e6, 125e6); }), "beta 0 fails");
    check(throws([&] { locked_jitter(white, 1.5, t_ref, 1e6, 125e6); }), "beta above 1 fails");
    check(throws([&] { locked_jitter(white, 0.68, t_ref, 1e6, 200e6); }), "a band past half the rate fails");
  }

  // Kick fit: two series of a 250 ps clock, delays of +1.5 and -0.7 ps, a crossing added by the first kick
  {
    const double period = 250e-12;
    std::vector<double> kicks = {2.1e-9, 2.6e-9};
    std::vector<double> delay = {1.5e-12, -0.7e-12};
    std::vector<std::vector<double>> series(2);
    for (int n = 0; n < 16; ++n)
      for (int s = 0; s < 2; ++s) {
        double t = 0.3e-9 + s * 110e-12 + n * period;
        for (size_t k = 0; k < kicks.size(); ++k)
          if (t > kicks[k]) t += delay[k];
        series[s].push_back(t);
      }
    series[0].push_back(kicks[0] + 10e-12);
    std::sort(series[0].begin(), series[0].end());
    auto fit = fit_kicks(series, kicks, period, 0.6 * period, 4e-9);
    check(std::fabs(fit.delay[0] - 1.5e-12) < 1e-16 && std::fabs(fit.delay[1] + 0.7e-12) < 1e-16,
          "kick delays +1.5 and -0.7 ps, in order");
    check(std::fabs(fit.period - period) < 1e-18 && fit.residual < 1e-16, "period and residual of a clean fit");
    check(throws([&] { fit_kicks(series, {}, period, 0.6 * period, 4e-9); }), "a fit without kicks fails");
  }

  // Kick schedule: four phases at a slot of 1.25 periods land at 0, 1.25, 2.5 and 3.75 in the order 0, 0.25, 0.5,
  // 0.75; forty phases clustered as the bench's are never closer than the slot and wait less than a period past it
  {
    auto plan = kick_schedule({0.0, 0.5, 0.25, 0.75}, 1.25);
    bool order = plan.size() == 4 && plan[0].first == 0 && plan[1].first == 2 && plan[2].first == 1 && plan[3].first == 3;
    bool times = plan.size() == 4 && std::fabs(plan[0].second) < 1e-12 && std::fabs(plan[1].second - 1.25) < 1e-12 &&
                 std::fabs(plan[2].second - 2.5) < 1e-12 && std::fabs(plan[3].second - 3.75) < 1e-12;
    check(order && times, "four phases packed a slot apart in the order 0, 0.25, 0.5, 0.75");
    std::vector<double> phases;
    for (int e = 0; e < 8; ++e)
      for (double o : {-0.05, 0.0, 0.03, 0.06, 0.09}) phases.push_back(std::fmod(e * 0.125 + o + 1.0, 1.0));
    auto packed = kick_schedule(phases, 1.25);
    bool spaced = packed.size() == phases.size(), on_phase = true;
    std::vector<int> used(phases.size(), 0);
    for (size_t k = 0; k < packed.size(); ++k) {
      used[packed[k].first]++;
      double x = packed[k].second - std::floor(packed[k].second);
      on_phase = on_phase && std::fabs(x - phases[packed[k].first]) < 1e-9;
      if (k > 0) {
        double gap = packed[k].second - packed[k - 1].second;
        spaced = spaced && gap >= 1.25 - 1e-12 && gap < 2.25;
      }
    }
    check(spaced && on_phase && std::count(used.begin(), used.end(), 1) == static_cast<long>(phases.size()),
          "every kick once, at its phase, a slot to a slot and a period apart");
    check(packed.back().second < 1.5 * phases.size(), "forty kicks within 1.5 periods each");
    check(throws([&] { kick_schedule({}, 1.25); }), "a schedule without phases fails");
    check(throws([&] { kick_schedule({0.2, 1.0}, 1.25); }), "a phase of a whole period fails");
    check(throws([&] { kick_schedule({0.2, 0.4}, 0.5); }), "a slot under a period fails");
  }

  // Crossings on a cubic and interpolation around the period
  {
    std::vector<double> t, v;
    for (int i = 0; i <= 100; ++i) {
      t.push_back(i * 1e-12);
      double x = (i - 40.3) * 1e-12 / 20e-12;
      v.push_back(0.35 + 0.35 * std::tanh(x));
    }
    auto rise = fine_crossings(t, v, 0.35, Edge::rising);
    check(rise.size() == 1 && std::fabs(rise[0] - 40.3e-12) < 0.002e-12, "cubic crossing within 2 fs");
    check(fine_crossings(t, v, 0.35, Edge::falling).empty(), "no falling crossing on a rising edge");
    std::vector<std::pair<double, double>> samples = {{0.1, 1.0}, {0.5, 3.0}, {0.9, -1.0}};
    check(std::fabs(periodic_linear(samples, 0.3) - 2.0) < 1e-12, "between samples");
    check(std::fabs(periodic_linear(samples, 0.0) - 0.0) < 1e-12, "across the end of the period");
    check(throws([] { periodic_linear({{0.2, 1.0}}, 0.5); }), "one sample fails");
  }

  // Noise table: written, read back, and garbled
  {
    Table table;
    table.columns = {"f_hz", "ring_free_dbc"};
    table.rows = {{1e6, -80.5}, {1e7, -100.25}};
    std::string path = "build/tests/noise_table.dat";
    write_table(path, table, "a test table\nsecond line");
    auto back = read_table(path);
    check(back.rows.size() == 2 && back.column("ring_free_dbc")[1] == -100.25, "table read back");
    check(throws([&] { back.column("chain_free_dbc"); }), "a missing column fails");
    check(throws([] { read_table("build/tests/no_such_table.dat"); }), "a missing table fails");
    std::string garbled = write_file("noise_garbled.dat", "f_hz ring_free_dbc\n1e6 -80.5\n1e7 minus100\n");
    check(throws([&] { read_table(garbled); }), "a word in a number field fails");
    std::string short_row = write_file("noise_short.dat", "f_hz ring_free_dbc\n1e6\n");
    check(throws([&] { read_table(short_row); }), "a short row fails");
    std::string nan_row = write_file("noise_nan.dat", "f_hz ring_free_dbc\n1e6 nan\n");
    check(throws([&] { read_table(nan_row); }), "a NaN fails");
    std::string empty = write_file("noise_empty.dat", "# nothing\n");
    check(throws([&] { read_table(empty); }), "an empty table fails");
  }

  // The filter's kT/C: a one-pole share of 0.495 from 1 to 125 MHz at a 1 MHz pole, and the jitter of 10 pF at
  // kn 14.6 /V and kp -9.49 /V, beta 0.727, 233 K: (T / beta) sqrt(share kT/C (kn^2 + kp^2)) = 1.21 ps
  {
    check(near(pole_share(1e6, 1e6, 125e6), 0.4949, 2e-4), "a 1 MHz pole leaves 0.495 of kT/C in 1 to 125 MHz");
    check(near(pole_share(1e6, 0, 1e12), 1, 1e-6), "the whole band holds all of kT/C");
    double x = ktc_jitter(4e-9, 0.727, 233.15, 10e-12, 14.6, -9.49, pole_share(1e6, 1e6, 125e6));
    check(near(x, 1.209e-12, 1e-3), "kT/C jitter of 10 pF at ss_cold's sensitivities");
    double quarter = ktc_jitter(4e-9, 0.727, 233.15, 40e-12, 14.6, -9.49, pole_share(1e6, 1e6, 125e6));
    check(near(quarter, x / 2, 1e-9), "four times the capacitance halves it");
    check(throws([] { ktc_jitter(4e-9, 0, 300, 1e-11, 14.6, -9.5, 0.5); }), "beta of zero fails");
    check(throws([] { ktc_jitter(4e-9, 0.7, 300, 0, 14.6, -9.5, 0.5); }), "no capacitance fails");
    check(throws([] { pole_share(1e6, 2e6, 1e6); }), "a band that does not ascend fails");
  }

  std::cout << passed << " passed, " << failed << " failed" << std::endl;
  return failed == 0 ? 0 : 1;
}
