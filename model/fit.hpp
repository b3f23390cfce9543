// Corner fit of the loop model
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sealock {

// What the model takes from the block benches at one corner. Times are in ps. The ring's reference
// edge is CKDIV's rise; NINJ, the injected node, falls ckdiv_lead_ps after it. theta is the injection
// instant minus NINJ's free-running edge (positive: the ring is early) and a positive correction
// retards the ring, so a plain injection gives correction = beta x theta on both sides.
struct CornerFit {
  std::string corner;
  double vdd = 0;  // V

  // Free-running frequency in GHz at each band for the trims of kTrimPoints, read in log f
  static const std::vector<int> kTrimPoints;  // 0, 64, 128, 192, 255
  std::vector<std::vector<double>> f_ghz;     // [band][point], 16 bands
  std::vector<double> g;                      // dln f / dln I for each band, reported only

  double s_vdd = 0;  // (df/f) / (dV/V) at the 4 GHz code

  // Phase-transfer curve of the injector, theta_ps -> correction_ps, ascending theta, both signs
  std::vector<double> ptc_theta_ps, ptc_corr_ps;
  double beta = 0;         // slope at the zero, reported only
  double ptc_zero_ps = 0;  // REFB to the injection instant (the NINJ edge that is not pulled)

  double strobe_delay_ps = 0;     // REFB to the sampler's strobe (the replica in its clock path)
  double sampler_balance_ps = 0;  // DIV minus strobe where EARLY turns over
  double div_delay_ps = 0;        // CKDIV's rise to DIV's edge
  double ckdiv_lead_ps = 0;       // CKDIV's rise to NINJ's fall
  double trim_kick_ps = 0;        // the ring's phase kick of one trim step, worst over the steps measured

  // Optional terms (absent keys leave them 0)
  double restart_delay_ps = 0;    // PAUSE falling to the ring's first edge
  double ref_to_refb_ps = 0;      // REF's pin to REFB, the insertion: sl_ctrl is clocked at the pin, this much
                                  // before the model's REF edge (0: at REFB itself)
  double jitter_sigma_ps = 0;     // phase-increment sigma per ring cycle, the ring's own devices
  double freq_noise_psd = 0;      // common frequency noise, one-sided white PSD of df/f, 1/Hz

  // The chain's response to a supply step (bias, DACs and ring at the 4 GHz code, the starve-line filter in, a
  // 100 ps edge): S_step(t) = (df/f)/(dV/V) at t ns after the edge starts, t ascending from 0; past the last point
  // it holds the last, the DC value. Empty in a fit without it (a supply-step run then fails).
  std::vector<double> s_step_t_ns, s_step;

  // Starve-line filter: with its bypass open the ring's frequency follows the codes through this pole.
  // The filter's writers set it from the circuit's R and C; without the key it is the plan's 160 ns.
  double starve_tau_ns = 160;
};

// One fit as figures under the file's keys; the corner name rides outside
using FitFigures = std::map<std::string, double>;

// Keys: vdd, f_ghz_b<band>_t<trim>, g_b<band>, s_vdd, ptc_corr_ps_m<theta> and ptc_corr_ps_p<theta>
// (theta in ps, so ptc_corr_ps_m20 is theta = -20 ps), beta, ptc_zero_ps, strobe_delay_ps,
// sampler_balance_ps, div_delay_ps, ckdiv_lead_ps, trim_kick_ps, and the optional restart_delay_ps,
// ref_to_refb_ps, jitter_sigma_ps, freq_noise_psd, starve_tau_ns and the supply-step response s_step_t<ns> (t in ns, so
// s_step_t12.5 is S_step 12.5 ns after the step; at least 3 points, one at t = 0). Throws MeasureError when a
// required key is missing or a value is out of reason (a table not rising in trim, a curve without both signs out
// to 40 ps or without a point within 2 ps of zero on each side). With step_fit, for the loop bench's step fit
// (loop_fit.cpp): a band whose five table points are all NaN is absent (the fit holds only its tuned band) and at
// least one must be whole, and the curve need reach only 20 ps each way, the steps' thetas, with no point
// required near zero.
CornerFit fit_from_figures(const std::string& corner, const FitFigures& figures, bool step_fit = false);

// The figures among a bench's that the fit knows by name, for fit_from_figures
FitFigures select_fit_figures(const FitFigures& figures);
FitFigures fit_figures(const CornerFit& fit);

// The fit file: `corner = NAME`, then `key = value` lines; `#` starts a comment line.
// read_fit throws MeasureError on a missing file, an unparsed line, a repeated or unknown key, or any
// reason fit_from_figures gives; with step_fit `nan` is read as a tuning-table value.
CornerFit read_fit(const std::string& path, bool step_fit = false);
void write_fit(const std::string& path, const CornerFit& fit);

// Free-running frequency in Hz at a band and trim, interpolated in log f between the table's trims
double fit_frequency(const CornerFit& fit, int band, int trim);

// Correction of the curve at theta in ps, linear between points. Past either end it holds the end's
// correction (the curve is used whole, and the bench measures it to +-100 ps), never more than theta
// itself; at half a ring period or more the injection takes the other edge, so it is 0 there.
double fit_correction(const CornerFit& fit, double theta_ps, double ring_period_ps);

}  // namespace sealock
