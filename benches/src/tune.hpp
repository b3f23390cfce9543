// Tuning the whole core to the 4 GHz target, and the datasheet's tuning table
#pragma once

#include "bench.hpp"

namespace sealock {

struct TunePoint {
  int band, trim;
  double f;
  // ln f a trim code: tune_near_chain's from two whole-core runs at different trims when it made them, else
  // the tuning table's mid-band step; 0 where not set
  double lsb_log = 0;
  bool lsb_measured = false;
};

// Free-running frequency of the whole core at one code (loop_tune.sp), in the folder tune_folder names; the run
// ends with one REF edge (injection off) whose source time it writes to ref_source.txt there, and its edges
// to tune.txt
std::string tune_folder(const Setup& s, int band, int trim);
// REF through the deck's two kit inverters, from a PWL source with 15 ps edges rising at each time given
std::string ref_stimulus(const std::vector<double>& rises, double high, double vdd);
// f_slowest: the lowest frequency the run leaves room for. A short run (full false) stops where the REF edge would
// begin, after the frequency measure: its f is the full run's, without the REF edge
double tune_point(const Setup& s, const std::string& cells, int band, int trim, double f_slowest, int nsel = kNsel,
                  bool full = true);
// The trim that brings f to the target at lsb_log (ln f a code), rounded and held within 0 to 255; throws when
// the frequency, target or step is not positive
int corrected_trim(int trim, double f, double target, double lsb_log);
// ln f a code between two runs at different trims; throws when a frequency is missing, the trims are equal or
// the frequency does not rise with the trim
double trim_step_log(double f_before, int trim_before, double f_after, int trim_after);
// Band and trim for the target; prints tune_band, tune_trim, tune_f_ghz, tune_lsb_pct
TunePoint tune(const Setup& s, const std::string& cells);
// The chain's code, checked and corrected on the whole core; prints tune_band, tune_trim, tune_f_ghz. The target
// and the divider's N are the loop's (N x 250 MHz), 4 GHz and 16 unless given.
TunePoint tune_near_chain(const Setup& s, const std::string& cells, double target = kTarget, int nsel = kNsel);

}  // namespace sealock
