# Loop model

The loop model is an event-driven simulator of the sealock loop built around sl_ctrl as Verilator compiles it.
It steps from edge to edge, so a lock from reset with both searches takes a few milliseconds of CPU time. Its
figures are model figures and are named as such wherever they are reported. The model takes every analog
number from a fit file made by the block benches at one corner.

## Equations

The ring's phase, in cycles, is integrated between events at the free-running frequency of the band and trim
that sl_ctrl drives, read from the corner's tuning table in log f between the tabulated trims. The supply
moves it through the measured sensitivity.

| quantity | model |
|---|---|
| ring frequency | f = f0(t) (1 + S v(t) / VDD + g(t)), with v(t) the supply ripple and g(t) = (dV / VDD) S_step(t - t_s) a supply step of dV at t_s (below); f0 is f(band, trim) at once while sl_ctrl's FILT is low (the starve-line filter bypassed), and follows it through the filter's pole while FILT is high: f0(t) = f_code + (f0(t_a) - f_code) exp(-(t - t_a) / tau) from each change at t_a |
| ring phase | phase(t) = phase(t_a) + f_code (t - t_a) + (f0(t_a) - f_code) tau (1 - exp(-(t - t_a) / tau)) + f_code (S / VDD) integral of v + f_code integral of g |
| ring edge | the time at which the integral of f reaches the next whole cycle (CKDIV's rise) |
| injection | on each rising REF edge with INJ_EN high, theta = t(REFB) + zero - t(NINJ), and the ring's phase is retarded by PTC(theta) |
| divider | an integer count of ring edges from any start state; DIV high for the first N/2 counts, DIV_DELAY after the edge |
| SYNC | armed by REFB while SYNC is high; the ring edge nearest REFB then counts as zero |
| sampler | EARLY = 1 when DIV is already high at t(REFB) + strobe delay + balance |
| trim kick | a trim step with the filter bypassed moves the ring's phase by the fit's kick, earlier for a step up; with the filter in, the kick is part of the ramp |
| noise | a seeded Gaussian phase increment each ring cycle, the ring's own sigma and the common white frequency noise combined |

The transfer curve is used whole, as measured on both sides of zero (the blocks bench measures it to about
+-100 ps), and interpolated linearly. Past its last point on either side it holds the end's correction, never
more than theta itself, and at half a ring period or more it is zero, where the injection takes the
neighbouring edge. It no longer falls to zero past its end, which hid any hold range wider than the measured
span (Q3). sl_ctrl runs on REF's falling edge with the EARLY and DIV that the model feeds
it, and the model follows its band, trim, N, bias enable, ring reset, pause, injection enable and SYNC. The
ring stops while PAUSE or ring reset is high and restarts after the fit's restart delay, and the divider is
held in reset by PAUSE. The bias is taken as settled as soon as it is enabled.

Without the logic the model holds fixed codes, injects from the first REF edge and aligns the divider with
SYNC on that edge. The unit tests and the step comparison use this mode.

## Fit file

A fit file holds `corner = NAME` and then one `key = value` line per figure. Lines starting with `#` are
comments. A missing file, an unparsed line, a repeated or unknown key, a missing required key, a table that
does not rise with trim, or a transfer curve that does not correct toward the injection on both sides out to
40 ps stops the model.

| key | meaning |
|---|---|
| vdd | supply at the corner (V) |
| f_ghz_b<band>_t<trim> | free-running frequency for bands 0 to 15 at trims 0, 64, 128, 192 and 255 |
| g_b<band> | dln f / dln I for each band (optional, reported only) |
| s_vdd | S = (df/f) / (dV/V) at the 4 GHz code |
| ptc_corr_ps_m<theta>, ptc_corr_ps_p<theta> | correction (ps) for theta = -theta or +theta ps; positive theta is a ring edge early against the injection, and a positive correction retards the ring |
| beta | the curve's slope at its zero (reported only) |
| ptc_zero_ps | REFB to the injection instant, where the free-running NINJ edge is not pulled |
| strobe_delay_ps | REFB to the sampler's strobe |
| sampler_balance_ps | DIV minus strobe where EARLY turns over |
| div_delay_ps | CKDIV's rise to DIV's edge |
| ckdiv_lead_ps | CKDIV's rise to NINJ's fall |
| trim_kick_ps | the ring's phase kick for one trim step, worst of those measured |
| restart_delay_ps | PAUSE falling to the ring's first edge (optional) |
| ref_to_refb_ps | REF's pin to REFB, the insertion: sl_ctrl's clk edges come this long before the model's REF edges (optional, 0 without it; the blocks bench writes it from its alignment part) |
| jitter_sigma_ps | phase-increment sigma per ring cycle (optional) |
| freq_noise_psd | common frequency noise, one-sided white PSD of df/f in 1/Hz (optional) |
| starve_tau_ns | the starve-line filter's time constant, R x C of the circuit (optional, 160 ns without it) |
| s_step_t<ns> | the chain's supply-step response S_step = (df/f)/(dV/V) at t ns after a step's edge starts (optional; at least 3 points, one at t = 0) |

## Supply step (C9)

A supply step moves VDD by dV with a 100 ps edge while the loop runs (model/supply_step.cpp). The ring's
frequency follows the chain's measured response, g(t) = (dV / VDD) S_step(t - t_s): 0 before the step, linear
between the table's points, its last point (the DC value) held after. The table comes from the blocks bench's
supply-step part (benches/src/part_step.cpp) at the fit's 4 GHz code: one transient of bias, trim DAC, band DAC
and ring with the starve-line filter in, its supply stepped +20 mV 3 ns in, each ring period after the step
against the mean period before it, to 14 ns after the step (8 ns is 1 / (2 pi 20 MHz)); S at DC from a run at
VDD + 20 mV from its own operating point; between the two, the filter's pole (R x C from sl_fsdac) takes the
response on to DC. The -20 mV step takes the same table (the chain linear over +-20 mV). The injection's whole
transfer curve is the fit's, from the alignment part.

`model_supply_steps` runs each step at N = 16 from the 4 GHz codes on the resume path (CTRL 0x31, as the
transistor loop's fixture), no noise: the loop locks, the step comes 200 cycles after LOCKED (the filter in and
settled), and 2000 cycles follow (room for a relock by a whole search). It prints, for p20mv and m20mv, held (no
slip, LOL never raised, and the lock test over the last 16 cycles), phase_held (the same without LOL), the cycles
from the step to the slip, LOL, RETAIN and relock (-1 for none), and model_supply_step_ok: 1 when each step held
lock, or raised LOL within 32 cycles of any slip, held RETAIN and relocked.

## Figures

`sealock-bench model --corner C` reads the fit from `$SEALOCK_FIT`, or from fit.txt in the run folder, checks
that it is for corner C, and prints these figures. It exits non-zero when any part fails, after printing the
others.

| figure | run |
|---|---|
| lock_us, lock_us_n<N>, lock_worst_n | lock from reset, searches included, worst over the divider's start states for each N = 10 to 18; fails when a start does not lock within 4000 cycles or sl_ctrl locks where the phase or count is wrong |
| relock_cycles, relock_cycles_n<N>, relock_retain_cycles, relock_phase_cycles | cycles from releasing a 250-cycle pause to the first of 16 cycles that pass the lock test with RETAIN low, worst over 8 restart phases and N = 10, 16 and 18 (each N beside); the cycle RETAIN fell; the first of 16 cycles that pass the lock test whatever RETAIN does |
| sij_pp_ps | peak-to-peak time-interval error of the output edges against N x REF, 5 mV at 20 MHz on VDD, loop settled at N = 16, over 8 ripple periods |
| sij_dj_pp_ps, sij_phase_pp_ps, sij_quiet_pp_ps | the same run's largest p-p within one REF period, DIV minus strobe p-p, and the p-p with no ripple |
| model_step_phase_ps_k<cycle>, model_step_tau_cycles, model_step_tau_ns, model_step_peak_ps | a +20 ps REF step at cycle 24 of a loop started in phase at the 4 GHz codes, and the same names ending in _m20 for a -20 ps step |
| offset_settle_cycles, offset_overshoot_codes, offset_final_trim (suffixes m16, m8, p8, p16) | the tracking filter's pull-in from 16 and 8 codes below and above the 4 GHz trim |
| model_long_cycles, model_long_sigma_ps, model_long_lol, model_long_trim_span, model_long_steps, model_long_dj_pp_ps, model_long_phase_rms_ps | 100,000 REF cycles at N = 16 on the resume path, with noise: the fit's noise terms, or, when the fit has none, phase increments of sigma a ring cycle (printed) that give the random-jitter budget's ring share, 2.5 ps rms, after injection; loss-of-lock events after lock, the trim's highest less lowest code from 1000 cycles after lock (two adjacent codes is 1), trim steps, the largest p-p time-interval error within one REF period (random jitter included) and the rms of DIV minus strobe |
| model_dj_pp_ps, model_dj_trim_span | the nominal DJ: the same start without noise for 4000 cycles, the largest p-p time-interval error of the ring's edges within one REF period from 1000 cycles after lock, beside the plan's 4.5 ps, and the trim's span there |
| cpu_min | CPU minutes of the command |

The lock test is the transistor loop bench's: DIV within 10 ps of the strobe in every cycle, EARLY taking both
values, and N ring edges in every REF period. With sl_ctrl's FILT high through all 16 cycles EARLY may keep one
value, because a quiet loop one code from its balance holds it for a tracking window.

The blocks bench prints the lock, relock, long-run and nominal DJ figures from its own fit at each corner.

## Step comparison

The loop bench compares its transistor step with the model's through `fit_decay` and `compare_step`, which
print settle_err_pct and peak_err_pct, for +20 and -20 ps. `fit_decay(error, step, end)` takes the cycles
from the step's first REF edge to end (a second step's cycle, or the run's end). From the second REF edge
after the step (what the first correction leaves) it fits S + A exp(-x / tau) by least squares over 8 cycles,
S being where the injection settles; the peak is the largest error against S from that edge to end, so a
tracking answer larger than the first correction's remainder is the peak. Both figures see the injection's
strength and the tracking's: on the typed-in tt fit, the loop bench's run (resume path, a step at cycle 8 of
28) with every correction times 0.8 moves settle_err_pct or peak_err_pct by 30 to 63% at both signs, and half
the trim's LSB by 31% at -20 ps but by only 4 and 14% at +20 ps. The tracking answers with a code or two on
top of the injection's decay, and where the step falls in the trim's dither sets how much, so one sign can
miss it: the two signs are needed. Before, the peak was the largest deviation from the settled value, which
is the applied step in both runs, and the fit rested on two points (C6, C11).

`model_step_response` runs one step, or two in one run (StepSetup's second_step_ps and second_step_cycle,
e.g. +20 ps at one cycle and -20 ps, REF back, at a later one), and fits the first up to the second or, with
fit_second, the second to the run's end.

`make model-plots` draws doc/plots/model_pullin.png from the pull-in runs on the typical-corner fit in
tests/cases/fit_tt.txt, which was typed in from recorded block figures.

## The step comparison against the recorded transistor runs

`sealock-bench loop_model --corner C --dir RUN` reruns only the loop bench's model part against a finished loop
bench run folder (`make loop-model LOOP_RUNS=DIR` for the five corners, seconds each): it measures the
injector's curve and the paths again from the recorded injection run (loop_ptc/tune.txt), rebuilds the step fit
with this build's `step_fit`, runs the model on the bench's schedule (`StepPlan`) and prints the bench's step
figures, then both runs a cycle a line (trim, EARLY, phase; the model's theta and correction) and
trace_step_rms_ps and trace_trim_cycles_off. On the CI runs of a clean clone of 115fcd6 it repeats the bench's
figures to the printed digits. `read_fit(path, true)` reads the step fit's file, its untuned bands NaN.

What the transistor loop does after the +20 ps step that the model did not (all from those runs):

- The injection's first corrections agree: the phase against the cycle before the step is -7.08, -2.15, -0.51
  ps at tt (cycles 6 to 8) in the transistor run and -7.29, -2.33, -0.74 in the model. The curve is not where
  the two part.
- The sampler: the transistor run's EARLY turns over at DIV - REFB between 0.30 and 0.62 ps at tt (0.53 to 1.28
  ss_cold, -0.34 to 0.02 ss_hot, 0.53 to 1.00 ff_cold, 0.21 to 0.47 ff_hot), at or within 0.15 ps of the
  sampler's balance (DIV against CLK, that is REFB at the sampler's port). The step fit adds REFB's delay to the latch's
  strobe node (3.2, 3.4, 4.1, 2.7, 3.2 ps) on top, so the model decides 2.7 to 4.1 ps late: its EARLY holds 1
  through the whole first step and the pull-in steps the trim three codes down (60, 59, 58, 57 at tt) where the
  transistor's reverses after two. The blocks bench's fit takes the strobe delay as 0 for this reason.
- The divider's clock edge: DIV is clocked by the CKDIV rise 37 ps after the injected NINJ fall, which has seen
  only part of the pull. On the step fit's own injection run that edge moves 0.1 to 0.5 ps less than the
  correction two periods on at tt and ff, 1.4 to 3.4 ps less at ss_cold and 2.7 to 5.2 ps less at ss_hot on the
  late side (1.0 to 1.9 ps near the zero). The model gives it the whole correction: with the strobe mended its
  DIV still settles 0.9, 1.2 and 2.4 ps late of the transistor run's at tt, ss_cold and ss_hot (0.5, 0.3 and 0.5
  with the partial pull), and its first answer to the +20 ps step at ss_hot is 2.5 ps short (-6.54 ps against
  -9.08).
- The tracking's first decisions: the model's REF falls before its first rise, the bench's rises first (at
  1 ns), so with the same prologue sl_ctrl has one more REF clock before each REFB in the model: SYNC lands DIV
  in cycle 4 instead of 5, and the pull-in's trim steps come a cycle early (cycle 9 against 10 at every corner).
- The trim through the starve line: the filter is out (not locked yet), and the ring's period follows a code
  within the next REF cycle in the transistor run (250.050 to 250.151 ps at tt), as the model's does.
- The start: the transistor ring is released at 100 ps and pulled in from about 100 ps off (NINJ 144 to 160 ps
  before REFB at cycle 0); far from the curve's zero the pull is 3 to 9 ps a cycle, so at ff_cold and ff_hot
  the pull-in is unfinished at the +20 ps step (DIV - REFB -12.0 and -2.9 ps at cycle 5, settled near +0.4 and
  +1.1). The model starts aligned. This is most of ff_cold's +20 ps miss and part of ff_hot's.
- The fitted tau: 7 cycles of a decay and the tracking's ramp fit S + A exp(-x / tau) poorly; at ss_cold 0.1 ps
  at one of the 7 cycles moves the transistor run's tau by up to 12% (2.69 to 2.44 or 3.01 cycles).

Three attempts, each judged with loop_model on the five recorded runs (settle_err_signed_pct +20/-20 ps,
peak_err_signed_pct +20/-20 ps, trace_step_rms_ps, trace_trim_cycles_off of 16):

| corner | the model at 5786aac (the CI runs' own figures) | 1: strobe delay 0 (ec4e074) | 1 and 2: the divider edge's pull (a94bb12) | 1 to 3: REF rises first (a26a0d3) |
|---|---|---|---|---|
| tt | 31.6/-23.2, -23.7/-7.6; 0.97, 11 | -54.9/-37.1, 25.5/-11.9; 0.46, 12 | -54.0/-1.8, 26.0/8.8; 0.47, 12 | -39.6/-27.6, 22.7/7.4; 0.39, 10 |
| ss_cold | 51.4/-20.7, -15.7/-25.4; 0.67, 10 | 51.4/62.6, -15.7/-3.0; 0.87, 9 | 58.9/76.6, -41.7/6.8; 0.39, 8 | 82.7/10.7, -30.8/3.1; 0.18, 0 |
| ss_hot | 278.7/-33.8, -50.8/-13.7; 1.10, 13 | not made (the model's +20 ps error settles within a cycle); 0.93, 4 | 79.7/-2.6, -32.5/9.5; 0.43, 13 | -21.5/-2.4, 7.8/6.3; 0.36, 0 |
| ff_cold | 117.3/-3.7, 42.7/2.3; 7.15, 10 | 55.1/33.8, 50.7/12.0; 7.21, 11 | 150.0/50.7, 42.0/31.4; 7.14, 9 | 150.3/44.6, 48.8/32.4; 7.26, 4 |
| ff_hot | 141.0/3.8, -20.3/8.6; 2.08, 12 | -13.4/18.3, 27.5/1.1; 2.48, 4 | -3.7/-5.3, 27.6/8.9; 2.36, 1 | 4.4/-5.3, 30.3/8.8; 2.44, 0 |

With all three the model follows the transistor run within 0.18 to 0.39 ps rms at tt, ss_cold and ss_hot and
makes the same trim decisions at ss_cold, ss_hot and ff_hot, and ss_hot's and ff_hot's settling come within
the limit; but settle_err_pct moves further off at tt, ss_cold and ff_cold and ff_hot's peak from 20.3 to 30.3%.
None of the three is kept (c2dc596 takes them out); with them in, the unit case in which the step fit must
repeat the full fit's step no longer holds (the model's error settles within one cycle, too fast to fit), and
that was not resolved. The CKDIV curve is measured and printed (step_fit_ptc_ckdiv_ps_<i>). What is left: at tt a 0.3 to 0.5 ps residue in where the model's loop settles
against the sampler's turn-over decides the trim at cycle 10; at ff the start's pull-in, which the model would
need the curve out to half a ring period and the ring's release time to follow.

## The starve-line filter's tracking on the corners' fits

`sealock-bench model` on the fits that the blocks bench wrote at each corner (the circuits as of the filter's
control landing; the fits hold no noise terms, so the long run takes the ring's budget share):

| corner | lock_us (worst N) | relock_cycles | model_long_lol | model_long_trim_span | model_dj_pp_ps | pull-in settle, 16 codes off (cycles) |
|---|---|---|---|---|---|---|
| tt | 4.39 (14) | 18 | 0 | 1 | 2.30 | 43 / 41 |
| ss_cold | 5.19 (14) | 17 | 0 | 1 | 2.58 | 41 / 35 |
| ss_hot | 4.26 (10) | 17 | 0 | 1 | 1.99 | 37 / 39 |
| ff_cold | 5.19 (18) | 25 | 0 | 1 | 3.54 | 33 / 49 |
| ff_hot | 5.19 (13) | 21 | 0 | 1 | 5.86 | 31 / 45 |

The nominal DJ at ff_hot exceeds the plan's 4.5 ps because the loop settles where the sampler balances while
the injection pulls each period by 4.8 to 6.3 ps (theta -7.4 to -9.7 ps): the trim sits about 3.5 codes from
the free-running code, an alignment of the sampler and injection paths, not of the tracking. The relock at
ff_cold waits for the restart phase, which the injector's late side (3.7 ps of correction at +49 ps) pulls in
slowly. Over 100,000 cycles at tau 80, 160 and 240 ns and phase noise of 0 to 4.1 ps rms at the sampler, two
seeds each, no fit gave a loss of lock or a trim beyond two adjacent codes.

## What the model shows at the typical corner

On the recorded transfer curve the injection can hold a ring at most 13.5 ps a REF period early (0.34% in
frequency, about 9 trim codes) and 22.7 ps late (0.57%, about 15 codes). A ring further off slips whole
periods while the tracking filter pulls it in, which leaves the divider a ring period off and the sampler's
decisions one-sided, so the divider must be realigned by SYNC after the pull-in (doc/plots/model_pullin.png).

Supply-induced jitter grows in proportion to S. On the typed-in tt fit the ripple case of `sealock-bench
model` gives 68.8 ps at the recorded S of -0.76. The same case run through `model_sij_pp_ps` with S set to
-0.6, -0.55 and -0.5 gave 51.7, 46.3 and 41.9 ps, and with every correction of the curve 18% larger 44.5,
40.6 and 36.7 ps. These S runs were made with a short program outside the tree and are not a make target.
