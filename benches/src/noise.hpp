// Measurements of the noise bench
#pragma once

#include "measure.hpp"

#include <utility>
#include <vector>

namespace sealock {

// Crossings of v through level, each refined on the cubic through the four samples around it
std::vector<double> fine_crossings(const std::vector<double>& t, const std::vector<double>& v, double level, Edge edge);

// Value at phase x (in periods) of samples (phase, value) sorted by phase, joined by straight lines
// around the period
double periodic_linear(const std::vector<std::pair<double, double>>& samples, double x);

// Edge delays of a free-running oscillator kicked at the given times. Every series (one node's rising or
// falling crossings) is fitted as intercept + n x period + the sum of the delays of the kicks before it;
// edges from 2 periods before the first kick to t_end count, except those within settle after a kick.
// Edges are numbered by the period, so a crossing added by a kick is harmless.
struct KickFit {
  std::vector<double> delay;       // a kick's delay of every later edge, s
  std::vector<double> intercept;   // each series' first edge time with no kick before it, s
  double period = 0, residual = 0; // s, rms of the edges about the fit
};
// Kick times in periods, one a phase (each in [0, 1)), each time equal to its phase modulo one: the smallest phase
// first, then each next kick the one that lands soonest at least slot periods after the last. Returns each phase's
// index and its time, in firing order; throws on no phases, a phase outside [0, 1) or a slot under one period
std::vector<std::pair<size_t, double>> kick_schedule(const std::vector<double>& phases, double slot);

KickFit fit_kicks(const std::vector<std::vector<double>>& series, const std::vector<double>& kicks, double period,
                  double settle, double t_end);

}  // namespace sealock
