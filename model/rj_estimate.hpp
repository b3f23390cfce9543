// Random-jitter estimate from the ring's impulse sensitivity and device noise
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace sealock {

// One-sided power spectral density on ascending frequencies. Read log-log between points and along the
// end segments' slopes beyond them.
struct Spectrum {
  std::vector<double> f_hz, psd;
  double at(double f) const;
};

// Throws MeasureError unless the frequencies ascend, every value is finite and positive, and there are
// at least two points
void check_spectrum(const Spectrum& s, const std::string& what);

// One noise source of the ring, seen at the bias points of one cycle (phases x_i = i / K). h is the impulse
// sensitivity of the node it drives, in s/C (edge delay per charge into the node); white is its white
// current PSD and flicker its 1/f current PSD at 1 Hz, both one-sided, A^2/Hz, at each point.
struct CycleSource {
  std::vector<double> h, white, flicker;
};

// Fractional frequency noise y = -df/f = d(theta)/dt of the free-running ring, theta its excess delay:
//   white    S_y = mean_x[ h(x)^2 white(x) ]                       (all harmonics of the cycle fold in)
//   flicker  S_y = mean_x[ h(x) sqrt(flicker(x)) ]^2 / f           (only the cycle's mean converts 1/f)
double isf_white(const CycleSource& source);
double isf_flicker(const CycleSource& source);

// Time error a free-running ring gathers over one reference period T, n(k) = theta((k+1)T) - theta(kT):
//   S_n(f) = sum_m S_y(|f + m/T|) T^2 sinc^2((f + m/T) T)
// as the one-sided PSD of the sequence on 0..1/(2T), s^2/Hz
double increment_psd(const std::function<double(double)>& s_y, double f, double t_ref, int aliases = 64);

// Injection removes beta of the error each reference period, e(k+1) = (1 - beta) e(k) + n(k):
//   S_e(f) = S_n(f) / |1 - (1 - beta) exp(-j 2 pi f T)|^2
double injection_shaping(double f, double beta, double t_ref);

// Root of the integral of a one-sided PSD from f1 to f2 (trapezoids in log f)
double integrated_rms(const std::function<double(double)>& psd, double f1, double f2, int points = 4000);

// Integrated random jitter in s of the injected ring, free-running frequency noise s_y, over f1..f2
double locked_jitter(const std::function<double(double)>& s_y, double beta, double t_ref, double f1, double f2);

// Share of a one-pole filter's kT/C noise power that falls between f1 and f2: (2/pi)(atan(f2/fp) - atan(f1/fp))
double pole_share(double pole_hz, double f1, double f2);

// Random jitter of the injected ring from a starve-line filter's kT/C, common to every stage:
//   x^2 = (T / beta)^2 x share x kT/C x (kn^2 + kp^2)
// kn and kp the fractional frequency change per volt on each line (1/V), C a line, share from pole_share
double ktc_jitter(double t_ref, double beta, double kelvin, double c, double kn, double kp, double share);

// Single-sideband phase noise in dBc/Hz of a time-error PSD (s^2/Hz) at carrier f0
double phase_noise_dbc(double time_psd, double f0);

// Noise table of the run folder: `# ` comment lines, a header line of column names, then rows of numbers.
// read_table throws MeasureError on a missing file, a row of the wrong length, or a field that is not a
// finite number.
struct Table {
  std::vector<std::string> columns;
  std::vector<std::vector<double>> rows;
  std::vector<double> column(const std::string& name) const;
};
Table read_table(const std::string& path);
void write_table(const std::string& path, const Table& table, const std::string& comment);

}  // namespace sealock
