// Divider part of the blocks bench
#pragma once

#include "bench.hpp"

#include <string>
#include <vector>

namespace sealock {

// Edges and levels read from the divider deck, times in seconds
struct DividerTrace {
  std::vector<double> ck_rise, div_rise, div_fall, refb_rise;
  std::vector<double> sync_at_refb;  // SYNC high (1) or low (0) at each REFB rise
  std::vector<double> changes;       // modulus changes and reset edges
  std::vector<std::pair<double, double>> resets;  // held intervals
  std::vector<std::pair<double, int>> modulus;    // modulus from each time on
};

// One DIV period between two rises, counted in CK edges
struct DividerPeriod {
  double start = 0, end = 0;
  int modulus = 0, edges = 0;
  double ck_period = 0, duty_pct = 0, delay = 0;
};

// One SYNC reload: the REFB rise that armed it and where DIV first rose after it
struct SyncReload {
  double refb = 0, phase = 0;  // REFB against its nearest CK edge, in CK periods
  int modulus = 0;
  int edges = 0;        // CK edges from the one nearest REFB to the one launching DIV's next rise
  int next_edges = 0;   // the period after it, 0 when the run ends first
  int start_edges = 0;  // CK edges from the last DIV rise before REFB to the one nearest REFB
  bool div_high = false;
};

int modulus_at(const DividerTrace& trace, double t);
// The last CK rise before t
size_t launch_edge(const std::vector<double>& ck_rise, double t);
// Periods whose CK is uniform and that hold no reset, SYNC arm or modulus change
std::vector<DividerPeriod> divider_periods(const DividerTrace& trace);
std::vector<SyncReload> sync_reloads(const DividerTrace& trace);
// Builds the trace from the deck's wrdata columns (ck div refb sync rst n0..n4)
DividerTrace divider_trace(const Waveforms& w, double vdd);

// Counts at na and nb at both frequencies, the SYNC reloads, DIV held through the pause, the delay
Figures div_blocks(const Setup& s, const std::string& cells, double f_lo_hz, double f_hi_hz);

}  // namespace sealock
