// Runt pulses on a clock output, and the glitch bench's schedule
#pragma once

#include <map>
#include <string>
#include <vector>

namespace sealock {

// A pulse between two mid-supply crossings shorter than the fraction of a period, or an excursion from a
// rail past a quarter of the supply that turns back before mid-supply
struct Runt {
  double time = 0;     // where the pulse or excursion starts
  double width = 0;    // between its crossings (0 for an excursion)
  bool high = false;   // a high pulse, or an excursion up from low
};

struct RuntReport {
  std::vector<Runt> runts;
  int pulses = 0;          // whole pulses judged, high and low
  double shortest = 0;     // shortest whole pulse, 0 when none
};

// Judges every pulse of v inside [t0, t1]; throws on a garbled waveform
RuntReport find_runts(const std::vector<double>& time, const std::vector<double>& v, double vdd, double period,
                      double fraction, double t0, double t1);

// Median of the differences of successive rising edges; throws with fewer than three edges
double median_period(const std::vector<double>& rising);

// Phase of t after the latest rising edge at or before it, in periods (0..1); throws when no edge precedes t
double phase_after(const std::vector<double>& rising, double period, double t);

// Last point of every node voltage of an ngspice ASCII raw file, by name (device-internal nodes left out)
std::map<std::string, double> raw_last_point(const std::string& path);

}  // namespace sealock
