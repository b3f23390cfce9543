// Mismatch runs: seeded threshold offsets, their statistics and the sampler's balance
#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace sealock {

constexpr int kSeeds = 30;
constexpr double kThresholdSigmaOneFin = 10e-3;

// Threshold sigma of one device in volts: 10 mV / sqrt(nfin x m)
double threshold_sigma(double nfin, double m);

// The cells' netlist with delvtrand on every transistor of the named subcircuits, drawn in netlist order
// from std::mt19937(seed) and a unit normal distribution scaled by each device's sigma
struct MismatchNetlist {
  std::string text;
  int devices = 0;
};
MismatchNetlist with_mismatch(const std::string& cells, const std::vector<std::string>& subckts, unsigned seed);

// Mean, sample sigma and abs(mean) + 3 sigma of the per-seed values
struct SeedStatistic {
  double mean = 0, sigma = 0, figure = 0;
};
SeedStatistic mean_plus_3sigma(const std::vector<double>& values);

// The value furthest from centre (the worst seed of a two-sided row); its index in *index
double furthest_from(const std::vector<double>& values, double centre, size_t* index = nullptr);

// One decision of the sampler: D's rising edge against CLK's at the ports, Q before it and Q after it
struct Trial {
  double data_clock = 0;    // s, D minus CLK
  double strobe_clock = 0;  // s, the sampler's strobe minus CLK
  int history = -1;         // the decision before: 1 when D won, 0 when CLK won
  int decision = -1;        // 1 when D won, 0 when CLK won, -1 undecided
};
// Trials of a run, one a period from t_first; Q is read history_at and decision_at into each period
std::vector<Trial> read_trials(const Waveforms& w, double vdd, double t_first, double period, int count,
                               double history_at, double decision_at);

// Balance point: between the latest D that still won and the earliest that lost
struct Balance {
  double point = 0, bracket = 0;
};
// Throws OutsideRange when every decision went the same way, or when the bracket is wider than max_bracket
// (a search that ran out of trials, closed only by a far-off hand-over trial)
struct OutsideRange : MeasureError {
  using MeasureError::MeasureError;
};
Balance sampler_balance(const std::vector<Trial>& trials, double max_bracket = 1e300);

// Runs benches/blk_delvtrand.sp: the device model must take delvtrand and move the threshold by it
void check_delvtrand(const Setup& s, const std::string& folder);

}  // namespace sealock
