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

}  // namespace sealock
