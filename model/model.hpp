// Event-driven loop model around the Verilated sl_ctrl
#pragma once

#include "fit.hpp"

#include <cstdint>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

namespace sealock {

// Supply ripple on VDD: v(t) = amplitude_v x sin(2 pi freq_hz t + phase_rad)
struct Ripple {
  double amplitude_v = 0;
  double freq_hz = 20e6;
  double phase_rad = 0;
};

// A register write through sl_ctrl's port, made on the REF falling edge of the given cycle
struct RegisterWrite {
  int cycle = 0;
  int address = 0;
  int data = 0;
};

struct ModelOptions {
  int n = 16;

  // With the logic, sl_ctrl runs from reset and the writes below drive it. Without it, the codes are
  // fixed, injection is on from the first REF edge and SYNC aligns the divider on it.
  bool logic = true;
  int band = 0, trim = 0;              // fixed codes, or what the preset writes load
  bool injection = true;               // without the logic: injection on, or a free-running ring
  bool filter = false;                 // without the logic: the starve-line filter in (its bypass open)
  int trim_step_cycle = -1;            // without the logic: the trim moves to trim_step_to on this REF falling edge
  int trim_step_to = 0;
  std::vector<RegisterWrite> writes;   // with the logic; cycle 0 is the first REF falling edge

  // With the logic: before REF starts, write NSEL, BAND, TRIM and preset_ctrl on a private clock and
  // walk sl_ctrl to injection, as the transistor loop bench's fixture does
  bool preset_start = false;
  int preset_ctrl = 0x31;

  int div_start = 0;          // divider count when its reset releases, 0..n-1
  double ring_start_ps = 0;   // ring's first edge after a reset or pause, beyond the fit's restart delay

  Ripple ripple;
  double ref_step_ps = 0;     // every REF edge from ref_step_cycle on is this much later
  int ref_step_cycle = -1;
  double ref_step2_ps = 0;    // and from ref_step2_cycle on this much more (a second step in the same run)
  int ref_step2_cycle = -1;
  double supply_step_v = 0;   // VDD steps by this much with a 100 ps edge from supply_step_time(supply_step_cycle)
  int supply_step_cycle = -1; // (model/supply_step.hpp), through the fit's measured step response
  int ref_stop_cycle = -1;    // REF stops: no edges in the cycles [ref_stop_cycle, ref_stop_cycle + ref_stop_cycles)
  int ref_stop_cycles = 0;

  bool noise = false;         // seeded phase increments from the fit's noise terms
  std::uint64_t seed = 1;

  int cycles = 2000;          // REF cycles run
  int stop_after_lock = -1;   // with the logic: end this many cycles after sl_ctrl asserts locked
};

// One REF cycle, k, from its rising edge
struct CycleRecord {
  double t_ref = 0;           // REF's rising edge, s (REFB, where SYNC is armed and the strobe starts)
  double t_ref_pin = 0;       // REF's rising edge at the pin, where sl_ctrl's clk rises: t_ref less ref_to_refb_ps
  double phase_ps = std::numeric_limits<double>::quiet_NaN();  // DIV minus strobe (no DIV edge: NaN)
  double theta_ps = std::numeric_limits<double>::quiet_NaN();  // of the injected edge (no injection: NaN)
  double correction_ps = 0;
  int ring_edges = 0;         // ring edges of this REF period, from half a ring period before the injected one
  int early = 0;
  int band = 0, trim = 0;
  bool inj_en = false, retain = true, filt = false, locked = false, lol = false, fail = false;
  int state = 0;              // sl_ctrl's STATUS state field
  int status = 0;             // sl_ctrl's whole STATUS word
  bool ref = true;            // REF had its edges in this cycle
};

struct ModelRun {
  std::vector<CycleRecord> cycles;
  std::vector<double> ring_edges;   // CKDIV's rising edges, s (CKOUT follows with a fixed delay)
  int lock_cycle = -1;              // first cycle with sl_ctrl's locked asserted
};

// One run of the model
ModelRun run_model(const CornerFit& fit, const ModelOptions& options);

// The band and trim whose free-running frequency is nearest f_hz, the band taken nearest mid-trim
struct Codes {
  int band = 0, trim = 0;
};
Codes nearest_codes(const CornerFit& fit, double f_hz);

// The bench's lock test on the cycles [from, to): every phase within tol_ps, EARLY both ways and n
// ring edges each REF period. With sl_ctrl's starve-line filter in through all the cycles, EARLY may
// keep one value: a quiet loop one trim code from its balance holds it for a tracking window.
bool model_locked(const ModelRun& run, int from, int to, int n, double tol_ps = 10.0);

// Decay of the phase error after a REF step whose first edge is cycle step_index, over the cycles
// [step_index, end_index) (end_index -1: to the series' end). The error is taken against its settled value,
// the mean of the last quarter of those cycles. From the second REF edge after the step on (step_index + 1:
// what the first correction leaves, then the tracking's answer), peak is the largest error, signed, and tau
// the time constant of A exp(-(k - step_index - 1) / tau) fitted by least squares to every cycle up to
// end_index. Throws MeasureError when fewer than 8 cycles follow the step (the fit then spans fewer than 4
// after the settled quarter), a cycle has no phase, or the error does not decay.
struct DecayFit {
  double tau_cycles = 0;
  double peak_ps = 0;
  double settled_ps = 0;
  int points = 0;  // cycles in the fit
};
DecayFit fit_decay(const std::vector<double>& error_ps, int step_index, int end_index = -1);

// Lock from reset, searches included, for N = 10 to 18 and every divider start state. Prints
// lock_us_n<N> (worst over start states), lock_us (worst over N) and lock_worst_n. Throws MeasureError
// when a start does not lock within max_cycles, or sl_ctrl locks where the model's lock test fails.
// Lock and relock runs take the fit's noise terms, seeded.
double model_lock_us(const CornerFit& fit, std::ostream& out = std::cout, int max_cycles = 4000);

// Cycles from a pause's release to the first of 16 cycles that pass the lock test with RETAIN low,
// after locking on the resume path from the codes for N x REF and a 250-cycle pause, at N = 10, 16 and 18.
// Prints relock_cycles_n<N> and relock_cycles (worst over the ring's restart phases and N),
// relock_retain_cycles (RETAIN's fall) and relock_phase_cycles (the lock test alone, whatever RETAIN does).
// The runs take the fit's noise terms, seeded.
int model_relock_cycles(const CornerFit& fit, std::ostream& out = std::cout);

// Supply-induced jitter at N = 16 with the loop settled: the peak-to-peak time-interval error of the
// output edges against N x REF over whole ripple periods. Prints sij_pp_ps, sij_dj_pp_ps (the largest
// p-p within one REF period) and sij_phase_pp_ps (DIV minus strobe, p-p).
double model_sij_pp_ps(const CornerFit& fit, std::ostream& out = std::cout, double amplitude_v = 5e-3,
                       double freq_hz = 20e6);

// A REF step from the given codes, as the transistor loop bench runs it: sl_ctrl on the resume path
// (or fixed codes with logic false), the step at step_cycle, and optionally a second step in the same run
// (e.g. +20 ps at one cycle and -20 ps, REF back, at a later one). The decay is fitted on the first step's
// cycles up to the second step, or with fit_second on the second step's to the run's end. Prints
// model_step_tau_cycles, model_step_tau_ns, model_step_peak_ps and model_step_phase_ps_k<cycle> for each
// cycle, each name followed by the setup's suffix.
struct StepSetup {
  int band = 0, trim = 0, n = 16;
  double step_ps = 20;
  int step_cycle = 12;
  double second_step_ps = 0;
  int second_step_cycle = -1;
  bool fit_second = false;
  int cycles = 48;
  bool logic = true;
  double ring_start_ps = 0;
  bool aligned_start = false;  // start the ring where its first injected edge meets the injection
  std::string suffix;          // appended to every printed name
  bool fit = true;             // fit the decay and print it; without, only the phases (a caller fitting each step)
};
struct StepResponse {
  std::vector<double> phase_ps;  // DIV minus strobe per REF cycle
  DecayFit decay;
  std::vector<CycleRecord> cycles;  // the run's cycles, for the step's trace (trim, EARLY, theta, correction)
};
StepResponse model_step_response(const CornerFit& fit, const StepSetup& setup, std::ostream& out = std::cout);

// The model's step against the transistor run's, both fitted by fit_decay: the model's tau and peak less the
// transistor run's, in percent of the transistor run's (signed in the result). Prints settle_err_pct and
// peak_err_pct as the errors' magnitudes, which the limits bound, and settle_err_signed_pct and
// peak_err_signed_pct
struct StepComparison {
  double settle_err_pct = 0, peak_err_pct = 0;
};
StepComparison compare_step(const DecayFit& model, const DecayFit& transistor, std::ostream& out = std::cout);

// The tracking filter's pull-in from code_offset codes off the 4 GHz trim at N = 16, on the resume
// path. Prints offset_settle_cycles_<m|p><codes>, offset_overshoot_codes_<m|p><codes>,
// offset_final_trim_<m|p><codes>; settle is the first cycle after which the trim holds two adjacent
// codes and the phase passes the lock test, overshoot the furthest the trim went past those two codes
// (both -1 when the run never settles).
struct OffsetRun {
  int start_trim = 0, final_trim = 0, settle_cycles = -1, overshoot_codes = 0;
  std::vector<int> trim;
  std::vector<double> phase_ps;
};
OffsetRun model_offset_run(const CornerFit& fit, int code_offset, std::ostream& out = std::cout,
                           int cycles = 256);

// The settled loop over a long run with noise at N = 16, on the resume path from the 4 GHz codes. When the fit
// holds no noise terms the ring takes the random-jitter budget's ring share (2.5 ps at the sampler), printed as
// model_long_sigma_ps. Prints model_long_cycles, model_long_lol (loss-of-lock events after lock),
// model_long_trim_span (the trim's highest less its lowest code from lock_settle cycles after lock; two adjacent
// codes is 1), model_long_steps (trim steps after lock), model_long_dj_pp_ps (the largest p-p time-interval error
// of the ring's edges within one REF period over the same cycles) and model_long_phase_rms_ps (DIV minus strobe).
// Then a quiet run of quiet_cycles: model_dj_pp_ps, the nominal DJ, and model_dj_trim_span. Throws MeasureError
// when the loop does not lock within 1000 cycles.
struct LongRun {
  int cycles = 0, lol_events = 0, trim_span = 0, steps = 0;
  double dj_pp_ps = 0, phase_rms_ps = 0, nominal_dj_pp_ps = 0;
};
LongRun model_long_run(const CornerFit& fit, std::ostream& out = std::cout, int cycles = 100000,
                       int quiet_cycles = 4000, std::uint64_t seed = 1);

// The largest peak-to-peak time-interval error of edges against a grid of the given period within each window
// [windows[w], windows[w + 1]), the grid's phase taken over all edges in the windows
double window_dj(const std::vector<double>& edges, const std::vector<double>& windows, double period);

}  // namespace sealock
