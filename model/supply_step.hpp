// A supply step in the loop model (design review C9): VDD moves by dV with a 100 ps edge at t_s while the loop
// runs, and the ring's free-running frequency follows the chain's measured step response,
//   f(t) = f_codes(t) (1 + g(t)),   g(t) = (dV / VDD) S_step(t - t_s)
// with S_step = (df/f)/(dV/V) from the fit: 0 before the step, linear between its points, its last point (the DC
// value) held after. S_step was measured with a step of the same 100 ps edge, so the edge is in its shape; a step
// of the other sign takes the same S_step (the chain taken as linear over +-20 mV).
#pragma once

#include "fit.hpp"
#include "model.hpp"

#include <ostream>

namespace sealock {

// The step's edge starts 1 ns after REF's fall of the cycle (the model's clock: that fall is at cycle x 4 ns);
// no cycle (negative): never
double supply_step_time(int cycle);
// S_step at t_after seconds after the step's edge starts; 0 before it
double supply_step_s(const CornerFit& fit, double t_after);
// g(t) for a step of dv volts at t_s, and its integral over [a, b] in seconds; 0 when dv is 0
double supply_step_g(const CornerFit& fit, double dv, double t_s, double t);
double supply_step_g_integral(const CornerFit& fit, double dv, double t_s, double a, double b);

// One supply step while locked, at N = 16 from the 4 GHz codes on the resume path (CTRL as the transistor
// loop's fixture sets it, no noise): the loop locks, the step comes 200 cycles after sl_ctrl asserts LOCKED
// (the filter in and settled), and the run goes on for `after` cycles (2000: room for a relock by a whole search
// after an LOL raised by the phase window 300 to 550 cycles after the step). Lock held means N ring edges in every
// REF period after the step, LOL never raised, and the model's lock test passing over the last 16 cycles.
// Cycles are counted from the step; -1 where there is none.
struct SupplyStepRun {
  double step_mv = 0;
  int step_cycle = -1;
  bool held = false;
  bool phase_held = false;  // no slip and the lock test over the last 16 cycles, whatever LOL says
  int slip = -1;          // first REF period after the step without N ring edges
  int lol = -1;           // first cycle with LOL raised
  int retain = -1;        // first cycle with RETAIN high
  int relock = -1;        // first cycle after LOL with LOCKED and the lock test over the next 16
  double phase_move_ps = 0;  // largest |DIV minus strobe| change from the cycle before the step (cycles with DIV)
  int trim_move = 0;      // the trim's largest move from its code before the step, codes
};
SupplyStepRun model_supply_step(const CornerFit& fit, double dv, int after = 2000);

// +20 and -20 mV, each printed as model_supply_<p|m>20mv_held, _phase_held, _slip_cycles, _lol_cycles, _retain_cycles,
// _relock_cycles (cycles from the step, -1 for none), _lol_after_slip_cycles, _phase_move_ps and _trim_move_codes,
// then model_supply_step_ok: 1 when each step held lock, or broke it and was flagged (LOL within 32 cycles of the
// slip), held RETAIN and relocked. Returns that.
bool model_supply_steps(const CornerFit& fit, std::ostream& out);

}  // namespace sealock
