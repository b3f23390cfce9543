// Oscillator chain: bias, trim DAC, band DAC and ring with its loads
#pragma once

#include "bench.hpp"
#include "tune.hpp"

#include <complex>
#include <functional>
#include <string>
#include <vector>

namespace sealock {

// Tuning table, range, overlap, g per band, codes needed, trim LSB, trim kick and CKBUF duty at the corner
Figures chain_blocks(const Setup& s, const std::string& cells);
// Band and trim for a target, from the chain's tuning table (trim held 16 codes from either rail)
TunePoint chain_tune(const Setup& s, const std::string& cells, double target_hz);
// Band and trim for a target from a quick scan: bands 4, 8 and 12 at mid trim, the band between them by
// ln f, and the trim from the table's step a code; within about a dozen codes of the table's choice
TunePoint chain_code(const Setup& s, const std::string& cells, double target_hz);
// S = (df/f)/(dV/V) at one code through bias, DACs and ring, the starve-line filter in: at DC from the supply 1%
// up and down, and on a 5 mV, 20 MHz supply ripple (in phase and in quadrature, ahead positive)
struct SupplySensitivity {
  double dc = 0, in_phase = 0, quadrature = 0, f0 = 0;
  double pole_hz = 0;   // the filter's pole from its R and C
  double at_1mhz = 0;   // magnitude, signed by the in-phase part, from dc, the ripple and the pole
  double at_ripple() const;  // magnitude at 20 MHz, signed by the in-phase part
};
SupplySensitivity supply_sensitivity(const Setup& s, const std::string& cells, int band, int trim);

// S from the frequencies at the supply scaled by 1 + step and 1 - step
double sensitivity_from_pair(double f_up, double f_down, double step);

// S at f between DC and a measured point above the filter's pole, taking S = s_high + (s_dc - s_high) / (1 + j f / pole):
// s_high from the measured point, then S at f. Throws on a pole or frequency that is not positive
std::complex<double> sensitivity_between(double s_dc, std::complex<double> s_measured, double f_measured, double pole_hz,
                                         double f);

// A SPICE number with an optional scale suffix (f p n u m k meg g t); throws on anything else
double spice_number(const std::string& text);

// The starve-line filter's R and C a line, from sl_fsdac's Rfn, Ccn and Ccn_split in the netlist, each
// {number*scale} with the scale from the corner header's .param lines, and the corner's temperature (.temp);
// throws when one is missing or unparsed
struct FilterValues {
  double r = 0, c = 0, kelvin = 0;
};
FilterValues filter_values(const std::string& cells, const std::string& header);
// Its pole, 1 / (2 pi R C)
double filter_pole_hz(const std::string& cells, const std::string& header);

// One code held over [start, end); figures are taken from measure_from on
struct ChainSegment {
  int band = 0, trim = 0;
  double start = 0, measure_from = 0, end = 0;
};

// Measurements, kept apart from the runs for their tests

// The table's windows in a run over some bands at some trims: each window's band and trim (as indices into the
// lists) and the wait before it. Every other band takes its trims backwards, so that each step changes the band
// or the trim, never both; the run's first window waits 2.5 ns, every later one 2 ns. Throws when there is no band
// or no trim
struct TableWindow {
  size_t band = 0, trim = 0;
  double settle = 0;
};
std::vector<TableWindow> table_order(size_t bands, size_t trims);

// Period of the edges inside [t0, t1] by a least-squares line through edge time against edge count
double fit_period(const std::vector<double>& edges, double t0, double t1, int min_edges = 6);

// Phase kick of a step at t_step: the line through the settled edges after the step (from t_step + skip to
// t_after) minus the line through the edges before it (t_before to t_step), at the first edge after the step;
// positive when the edges after the step come late
double phase_kick(const std::vector<double>& edges, double t_before, double t_step, double skip, double t_after);

// Frequency modulation of the edges by a sine of frequency f_mod whose phase is zero at t_zero: the in-phase
// and quadrature amplitudes of f(t) - f0 relative to f0, fitted with an offset and a linear drift
struct Modulation {
  double f0 = 0, in_phase = 0, quadrature = 0;
};
Modulation fit_modulation(const std::vector<double>& edges, double t0, double t1, double f_mod, double t_zero);

// A load copied from a cell: every transistor whose gate is the port, with its gate on net and its channel
// tied to the rail of its bulk; throws when the cell or such a device is missing
std::string gate_loads(const std::string& cells, const std::string& cell, const std::string& port, const std::string& net);

// One run of blk_chain.sp in a prepared folder: writes the injector (the whole cell, or with injector_as_load its
// load, injector_load) and the divider's and retain gate's clock loads (loads.sp) and runs the deck; a run stopped
// on its time step goes again with steps 0.7 times as long, at most twice, its params.sp rewritten by
// params(step). tmax is the step of the run that finished. say_retry prints each retry (chain_step_retry) and its
// progress line
RunResult run_chain_deck(const Setup& s, const std::string& cells, const std::string& folder,
                         const std::function<std::string(double)>& params, double& tmax, bool say_retry,
                         bool injector_as_load = false);

// The injector as the chain's runs with EN and REF low see it, for injector_as_load: every sl_inj device with its
// channel on NINJ, held off with its far side on the rail of its bulk, every capacitor on NINJ, and its gates on VCN
// (gate_loads); throws when sl_inj, a switch on NINJ or a gate on VCN is missing, or a gate is on NINJ
std::string injector_load(const std::string& cells);

// Least overlap of adjacent bands in percent: each band's top (trim 255) over the next band's bottom (trim 0)
double least_overlap_pct(const std::vector<double>& f_trim0, const std::vector<double>& f_trim255);

// Trim codes one DAC needs to span the widest band step plus 1% (8.7%) at g_min with a 0.04% LSB at g_max
double codes_needed(double g_min, double g_max);

// Band and trim nearest mid-trim for a target, from each band's frequencies at the given trims (log-linear)
struct TableCode {
  int band = -1, trim = -1;
  double f = 0;
};
TableCode table_code(const std::vector<int>& trims, const std::vector<std::vector<double>>& f, double target);

}  // namespace sealock
