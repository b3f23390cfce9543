// Tuning the whole core to the 4 GHz target, and the datasheet's tuning table
#pragma once

#include "bench.hpp"

namespace sealock {

struct TunePoint {
  int band, trim;
  double f;
};

// Free-running frequency of the whole core at one code (loop_tune.sp)
double tune_point(const Setup& s, const std::string& cells, int band, int trim, double f_guess);
// Band and trim for the target; prints tune_band, tune_trim, tune_f_ghz, tune_lsb_pct
TunePoint tune(const Setup& s, const std::string& cells);
// The chain's code, checked and corrected on the whole core; prints tune_band, tune_trim, tune_f_ghz
TunePoint tune_near_chain(const Setup& s, const std::string& cells);

}  // namespace sealock
