// Alignment of the sampler, the injector and the divider's paths
#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace sealock {

// The blocks bench's alignment figures: the injector's transfer curve, its zero and beta, the sampler's
// balance and the path skew at the 4 GHz setting
Figures align_blocks(const Setup& s, const std::string& cells);
// The curve's zero against the aligned instant (the path skew) and beta at N times 250 MHz
Figures align_at(const Setup& s, const std::string& cells, int nsel);
// beta alone, from a few injections around the curve's zero
double corner_beta(const Setup& s, const std::string& cells);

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

// The first edge of edges at or after t; throws when there is none before limit
double next_edge(const std::vector<double>& edges, double t, double limit);
// The last edge of edges before t; throws when there is none after floor
double last_edge(const std::vector<double>& edges, double t, double floor);

}  // namespace sealock
