// The loop bench's step fit: what the loop model needs for the +20 and -20 ps REF steps, measured at the corner on the
// whole core at the tuned code, and the model's step against the transistor run's
#pragma once

#include "bench.hpp"
#include "fit.hpp"
#include "model.hpp"
#include "part_align.hpp"
#include "tune.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace sealock {

// The transient's REF cycles (cycle k rises at 1 ns + k REF periods): SYNC (its DIV lands near REFB from cycle
// 5), the +20 ps step at cycle up, the -20 ps step back at cycle back, then to the end. A step's transient is
// its first transient cycles (the decay's time constant is 1 to 1.7 cycles at tt, so 5 leave about 5% of
// the step); the settled cycles are the rest after each step. Each step keeps 8 cycles for its decay fit, so
// 22 cycles hold both steps; the first step meets tracking's first decisions, in the model's run as in this.
// The loop bench runs it, and loop_model replays the model against a recorded run of it.
struct StepPlan {
  int cycles = 22, up = 6, back = 14, transient = 5;
  double step = 20e-12;
  std::vector<int> settled() const {
    std::vector<int> out;
    for (int k = up + transient; k < back; ++k) out.push_back(k);
    for (int k = back + transient; k < cycles; ++k) out.push_back(k);
    return out;
  }
};

// Edges of the injection run on the whole core (loop_tune.sp with injection on), in s
struct CoreEdges {
  std::vector<double> ninj_fall, ckdiv_rise, refb_rise, strobe_rise, div_rise, replica_fall;
};

// The injector's transfer curve and the paths, from that run
struct CoreCurve {
  std::vector<CurvePoint> curve;  // theta about the curve's zero, correction (a later edge positive), s
  // The same thetas, the move of the first CKDIV rise after the injected NINJ fall (the edge that clocks the
  // divider in the injection's ring cycle) against its free-running place: the pull it has seen by then.
  // Reported only (step_fit_ptc_ckdiv_ps_<i>); the model's divider edge takes the whole correction
  std::vector<CurvePoint> ckdiv_curve;
  double ptc_zero = 0;            // REFB's rise to the injection instant that is not pulled, s
  double beta = 0;                // the curve's slope within 5.5 ps of its zero (reported only)
  double beta_span = 0;           // 5.5 ps, or how far from the zero the two points the slope took lie
  double strobe_delay = 0;        // REFB's rise to the strobe's
  double div_delay = 0;           // CKDIV's rise to DIV's
  double ckdiv_lead = 0;          // CKDIV's rise to NINJ's fall, free-running
  double period = 0;              // free-running ring period before the first injection
};

// Each REFB rise is one injection, measured against the NINJ edge the free ring would have made: the fall
// before the injected one plus the free period (from the falls in [free_from, first REFB - 0.3 ns)); the
// correction is how far the edge two periods on moved. theta is REFB minus that free edge, less the curve's
// zero. Throws when an injection's edges are missing or its free edge comes before the one before's measured edge.
CoreCurve measure_core_curve(const CoreEdges& e, double free_from);

// The model's fit for the step at one code, built directly: only the tuned band is in the table, from the
// whole core's frequency at the code and the trim's step a code (ln f); every other band is NaN and fails the
// model if it reaches one. S, the trim kick, the restart delay and the noise terms are 0 (see loop_fit.cpp).
CornerFit step_fit(const std::string& corner, double vdd, const TunePoint& tp, double lsb_log,
                   const CoreCurve& c, double sampler_balance);

// The model's run of one of the transistor run's steps (the same codes, N = 16 and step, sl_ctrl on the resume
// path from an aligned start), against the transistor run's cycles [from, to) with the step at step_cycle, both
// fitted by fit_decay; the model's run is as long as that stretch with the step at the same place in it. Prints,
// each name ending in suffix, the transistor run's transistor_step_tau_cycles and transistor_step_peak_ps, the
// model's figures, and compare_step's settle_err_pct and peak_err_pct, signed and not. Every call of the model's
// step functions is here. Throws when either run has a cycle without a phase after the step.
StepComparison compare_with_model(const CornerFit& fit, const TunePoint& tp, const std::vector<double>& transistor_ps,
                                  int from, int to, int step_cycle, double step_ps, const std::string& suffix,
                                  std::ostream& out);
// The same over the whole run, names without a suffix
StepComparison compare_with_model(const CornerFit& fit, const TunePoint& tp, const std::vector<double>& transistor_ps,
                                  int step_cycle, double step_ps, std::ostream& out);

// Both steps of the transistor run (+step_ps at up, back by -step_ps at back) against one model run of the same
// schedule from the same code: each step is fitted by fit_decay over the same cycles in both runs, from its own
// cycle to the next step or the run's end, so the second step starts from wherever each loop's first step left it.
// Prints each step's figures with the suffixes _p20 and _m20 (step_ps 20) and returns the worse of the two for
// each figure. Throws when either run has a cycle without a phase after a step.
// When model_run is given, the model's run is left there (its phases and cycle records) for a trace.
StepComparison compare_steps_with_model(const CornerFit& fit, const TunePoint& tp,
                                        const std::vector<double>& transistor_ps, int up, int back, double step_ps,
                                        std::ostream& out, int nsel = kNsel, StepResponse* model_run = nullptr);

// The bench's runs: the injector's curve on the whole core at the tuned code and the divider's N, from the tuning
// run's free edges
CoreCurve core_curve(const Setup& s, const std::string& cells, const TunePoint& tp, int nsel = kNsel);
// The edges of that run's recorded waveforms (its folder's tune.txt), read at vdd / 2
CoreEdges read_core_edges(const std::string& folder, double vdd);
// The injection run's first free NINJ edge taken for the period (the ring has settled from its release)
constexpr double kCurveFreeFrom = 0.7e-9;
// The sampler's balance, DIV against its strobe (a pilot decision and one ramp up and back)
double sampler_balance(const Setup& s, const std::string& cells);

}  // namespace sealock
