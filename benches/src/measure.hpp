// Waveform measurements
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace sealock {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file: time, then one value column a vector
struct Waveforms {
  std::vector<double> time;
  std::map<std::string, std::vector<double>> columns;
  const std::vector<double>& at(const std::string& name) const;
};

Waveforms read_wrdata(const std::string& path, const std::vector<std::string>& names);

enum class Edge { rising, falling };

// Times where v crosses level in the given direction, linearly interpolated
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v, double level, Edge edge);

// Value of v at time t, linearly interpolated
double sample(const std::vector<double>& time, const std::vector<double>& v, double t);

// Mean high time over period of a clock between t0 and t1, in percent
double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling, double t0, double t1);

// Largest peak-to-peak time-interval error of edges within any one window [w_k, w_k+1),
// against an ideal grid of the given period whose phase is the mean of all edges
double deterministic_jitter(const std::vector<double>& edges, const std::vector<double>& windows, double period);

// Mean of b - a over pairs of nearest edges, one pair a window
struct PhaseStats {
  double mean = 0;
  double max_abs = 0;
  int count = 0;
};
PhaseStats phase_error(const std::vector<double>& a, const std::vector<double>& b,
                       const std::vector<double>& windows);

// Lock by the bench's definition: every |b - a| within tol and decisions taking both values
bool locked(const PhaseStats& stats, const std::vector<int>& decisions, double tol, int cycles);

// The closed loop's edges, in s: REF at sl_core's pin, REFB (the sampler's CLK), DIV (its D), the injected
// ring node's falls, CKOUT
struct LoopEdges {
  std::vector<double> ref_rise, refb_rise, div_rise, ring_fall, ckout_rise, ckout_fall;
};
// From the columns ref, refb, div, ninj and ckout at mid-supply; any other column is not read
LoopEdges loop_edges(const Waveforms& w, double vdd);

// One edge a REF cycle: cycle k takes the one edge within half a REF period of first_rise + k period
// (NaN where there is none; two edges in one cycle fail); cycles before from are left NaN unread, for a
// signal that may pulse twice in a cycle before then (DIV as SYNC reloads the divider)
std::vector<double> edge_by_cycle(const std::vector<double>& edges, double first_rise, double period, int cycles,
                                  int from = 0);

// DIV minus REFB over the settled cycles (the sampler's ports), and DIV minus REF (the insertion delay)
struct SettledPhase {
  double mean = 0, max_abs = 0, insertion = 0;
  int count = 0;
};
// Fails when a settled cycle misses an edge or there is no settled cycle
SettledPhase settled_phase(const std::vector<double>& ref, const std::vector<double>& refb,
                           const std::vector<double>& div, const std::vector<int>& settled);

// Cycles in [from, to) whose REF period (REFB to the next REFB, shifted back half a ring period so no
// edge sits on a boundary) holds other than n ring edges; fails when a REFB edge is missing
std::vector<int> ring_count_misses(const std::vector<double>& ring, const std::vector<double>& refb, int from, int to,
                                   int n);

// Lock by the architecture's definition: |DIV - REFB| within tol over the settled cycles, the decisions
// there taking both values, and N ring edges in every REF period checked
bool loop_locked(const SettledPhase& phase, const std::vector<int>& decisions, const std::vector<int>& count_misses,
                 double tol);

// Spans of settled cycles [first, last) that are contiguous, from a sorted list of cycles
std::vector<std::pair<int, int>> cycle_spans(const std::vector<int>& cycles);

// Deterministic jitter, duty and power over several spans of REF windows: the worst span's jitter, and duty
// and power weighted by each span's length; windows of a span from its REFB edges less half a REF period
struct SpanFigures {
  double dj = 0, duty_pct = 0, power_w = 0;
};
SpanFigures span_figures(const LoopEdges& e, const std::vector<double>& refb, const std::vector<int>& settled,
                         double ref_period, double ckout_period, const std::vector<double>& time,
                         const std::vector<double>& supply_current, double vdd);

// The larger of two figures in magnitude, for a figure judged on the worse of two runs
double worse(double a, double b);

}  // namespace sealock
