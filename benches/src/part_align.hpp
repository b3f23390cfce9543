// Alignment of the sampler, the injector and the divider's paths
#pragma once

#include "bench.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace sealock {

// The blocks bench's alignment figures: the injector's transfer curve, its zero and beta, the sampler's
// balance and the path skew at the 4 GHz setting; the chain part's figures, where given, guess the trim current at 4 GHz
Figures align_blocks(const Setup& s, const std::string& cells, const Figures& chain = {});
// At N times 250 MHz: the curve's zero, beta, the path skew (the edge curve's zero against the aligned instant) and
// the hold range; with the sampler's balance (DIV minus CLK, s) theta and the pull estimate too
// itrim_guess: the first trim current to try (NaN: from g = 0.9 about 100 uA at 4 GHz); prints the tuned one as itrim_ua
Figures align_at(const Setup& s, const std::string& cells, int nsel, double balance = NAN, double itrim_guess = NAN);
// The trim current that puts the alignment deck's ring (band 10, an ideal trim current) at target, from the chain
// part's band 10 against its trim DAC's currents (f_ghz_b10_tN, itrim_ua_tN); 100 uA where a figure is missing or
// the target lies outside them; throws on a value not positive
double chain_itrim(const Figures& chain, double target);
// beta alone, from a few injections around the curve's zero
double corner_beta(const Setup& s, const std::string& cells);

// The loop model's path figures (model/fit.hpp) from the alignment part's. The model's REF edge is REFB, where
// sl_div's SYNC is taken as well, and its ring edge the rise of n2, one stage before NINJ: the sampler has no delay
// of its own, so its strobe is REFB (strobe_delay_ps 0, and the model decides at REFB plus the sampler's balance);
// NINJ follows n2 by ring_stage_ps and DIV follows n2 by that stage plus ninj_to_div_ps (NINJ's fall through n4,
// CKDIV and the divider's flop). The injection instant is the aligned instant (REFB less NINJ's delay to DIV) less
// the transfer curve's zero, so it lies before REFB. Taken from REF at sl_inj's input instead, the model armed
// SYNC a REFB delay early and at N = 18 at tt did not lock from 8 of 18 divider states. Throws when a figure is
// missing or not finite
struct ModelPaths {
  double ptc_zero_ps = 0, strobe_delay_ps = 0, div_delay_ps = 0, ckdiv_lead_ps = 0;
};
ModelPaths model_paths(const Figures& align);

// One sampler decision: DIV minus the strobe, and EARLY (1 when DIV rose first)
struct Decision {
  double offset = 0;
  int early = 0;
};
// Offsets of DIV against the strobe, decision by decision, with EARLY read half a period after each strobe
std::vector<Decision> read_decisions(const std::vector<double>& strobe, const std::vector<double>& div,
                                     const std::vector<double>& time, const std::vector<double>& early,
                                     double level, double read_delay);

// Balance of a ramp that runs one way and back: where EARLY turns, each way, midway between the two
// decisions around the turn; throws unless it turns exactly once each way
struct Balance {
  double balance = 0;     // mean of the two turning points
  double hysteresis = 0;  // turning point going up minus going down
};
Balance ramp_balance(const std::vector<Decision>& ramp);

// A phase-transfer curve: correction against theta, theta ascending
struct CurvePoint {
  double theta = 0, correction = 0;
};
// Linear interpolation inside the measured span; throws outside it
double curve_value(const std::vector<CurvePoint>& curve, double theta);
// The theta where the correction crosses zero nearest theta = 0; throws when it never does
double curve_zero(const std::vector<CurvePoint>& curve);
// Least-squares slope of the points within half_width of x; throws with fewer than two
double curve_slope(const std::vector<CurvePoint>& curve, double x, double half_width);

// The hold range: on each side of the curve's zero, within span of it, the largest correction reached outward from
// the zero before the curve turns over (a point below kHoldTurn of the largest before it), early (theta above the
// zero, the ring early, corrected by a retard, positive) and late (below, an advance, given as a magnitude), and each
// as a share of the REF period in percent, the frequency error the injection alone holds. A side that neither turns
// over nor reaches span from the zero is a lower bound, its reach from the zero in early_open_ps or late_open_ps
// (zero where the side is whole)
constexpr double kHoldTurn = 0.9;
struct HoldRange {
  double zero_ps = 0, early_ps = 0, late_ps = 0, early_pct = 0, late_pct = 0, early_open_ps = 0, late_open_ps = 0;
};
HoldRange hold_range(const std::vector<CurvePoint>& curve, double span);
// The injector's hold range at N times 250 MHz: the ring tuned there, the transfer curve to +-100 ps about its zero;
// prints hold_ps_early, hold_ps_late, hold_pct_early and hold_pct_late under the prefix
Figures hold_range_at(const Setup& s, const std::string& cells, int nsel, const std::string& prefix);

// One injection of a run, as the placement of a later run of the same ring needs it
struct PlacedInjection {
  double target = 0;   // the theta it was placed for
  double allowed = 0;  // the ring's shift from the run's earlier injections that its placement allowed for
  double met = 0;      // the theta it met
  double shift = 0;    // the shift it met: its free edge less the free ring's edge with no injection before
  double move = 0;     // how far it moved the ring: the edge three periods on, less that edge's free time
};
// The shifts to allow for in placing a new run's injections at thetas, learned from an earlier run of the same
// ring from the same start: the ring's shift at each injection is the earlier run's at its first, plus the moves
// of the new run's injections before it, each read off the earlier run's move against the theta it met (linear
// between points, continued along the outer segment beyond them); less the path offset, the part of the theta
// met that neither the target nor the shifts explain, taken from the earlier run's first injection for the first
// and as the mean of the others for the rest. Throws on a run of fewer than three injections, a value that is
// not finite, or two injections that met the same theta
std::vector<double> learned_shifts(const std::vector<PlacedInjection>& run, const std::vector<double>& thetas);

// The first edge of edges at or after t; throws when there is none before limit
double next_edge(const std::vector<double>& edges, double t, double limit);
// The last edge of edges before t; throws when there is none after floor
double last_edge(const std::vector<double>& edges, double t, double floor);

}  // namespace sealock
