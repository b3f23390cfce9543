// Supply step: the chain's response in time to a 20 mV supply step at the lock code, for the model's step run
#pragma once

#include "bench.hpp"
#include "fit.hpp"

#include <string>
#include <vector>

namespace sealock {

// S_step(t) = (df/f)/(dV/V) from two chain transients at one code, the same but for the step: the ratio of
// each period in the stepped run to the same period in the unstepped one, so that the start's own drift
// cancels. periods_ref and periods_step are the NINJ falls of each run (s); the step's edge starts at t_step.
// Each table point is the mean of the periods whose middles lie in its window, t = 0 holding 0 (the frequency
// before the step). Throws when the runs part before the step (more than 0.5 ps) or a window holds no period.
struct StepTable {
  std::vector<double> t_ns, s;
};
StepTable step_response(const std::vector<double>& falls_ref, const std::vector<double>& falls_step, double t_step,
                        double relative_step, const std::vector<double>& points_ns);

// Past the transient's last point the response goes on to its DC value with the starve-line filter's time
// constant: S(t) = s_dc + (s_end - s_dc) exp(-(t - t_end) / tau). Appends points at t_end + 0.5, 1, 2, 3 and 5
// tau and one at 8 tau holding s_dc.
void extend_to_dc(StepTable& table, double s_dc, double tau_ns);

// The blocks bench's supply-step part (C9): at the fit's 4 GHz code, the chain (bias, DACs, ring, the
// starve-line filter in) with its supply stepped +20 mV (100 ps edge) 3 ns into the run, beside the same run
// unstepped, to 28 ns; S at DC from a run at VDD + 20 mV from its own operating point; the table into the fit;
// then the model's +20 and -20 mV steps while locked (model_supply_steps). Prints the table as
// supply_step_s_t<ns>, supply_step_s_dc, supply_step_tau_ns and cpu_min_supply_step, then the model's figures.
void supply_step_blocks(const Setup& s, const std::string& cells, const CornerFit& fit);

}  // namespace sealock
