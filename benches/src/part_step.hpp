// Supply step: the chain's response in time to a 20 mV supply step at the lock code, for the model's step run
#pragma once

#include "bench.hpp"
#include "fit.hpp"

#include <string>
#include <vector>

namespace sealock {

// S_step(t) = (df/f)/(dV/V) from one chain transient at one code, stepped at t_step: each period after the step
// against the mean period over the 1.2 ns that end 0.3 ns before it (the start's own drift with the filter in is
// 0.003 ps from 1 to 28 ns at tt, against the step's 0.06 ps). falls are the run's NINJ falls (s). Each table
// point is the mean of the periods whose middles lie in its window, t = 0 holding 0 (the frequency before the
// step). Throws when there are too few periods before the step or a window holds none.
struct StepTable {
  std::vector<double> t_ns, s;
};
StepTable step_response(const std::vector<double>& falls, double t_step, double relative_step,
                        const std::vector<double>& points_ns);
// The mean period of the falls whose periods lie wholly in [t0, t1]; throws when there are fewer than 3
double mean_period(const std::vector<double>& falls, double t0, double t1);

// Past the transient's last point the response goes on to its DC value with the starve-line filter's time
// constant: S(t) = s_dc + (s_end - s_dc) exp(-(t - t_end) / tau). Appends points at t_end + 0.5, 1, 2, 3 and 5
// tau and one at 8 tau holding s_dc.
void extend_to_dc(StepTable& table, double s_dc, double tau_ns);

// The blocks bench's supply-step part (C9): at the fit's 4 GHz code, the chain (bias, DACs, ring, the
// starve-line filter in) with its supply stepped +20 mV (100 ps edge) 3 ns into the run, to 18.5 ns; S at DC
// from a run at VDD + 20 mV from its own operating point against the stepped run's periods before the step; the
// table into the fit (written to fit_supply_step.txt in the run folder); then the model's +20 and -20 mV steps
// while locked (model_supply_steps). Prints the table as
// supply_step_s_t<ns>, supply_step_s_dc, supply_step_tau_ns and cpu_min_supply_step, then the model's figures.
void supply_step_blocks(const Setup& s, const std::string& cells, const CornerFit& fit);

}  // namespace sealock
