# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of
sealock is an estimate. It is built from the ring's impulse sensitivity, measured by charge kicks, and from
device noise, computed by .noise at bias points of the ring's cycle and at the operating point of the bias and
DAC chain. The injection then removes a fraction beta of the accumulated error at every REF edge. Every figure
on this page comes from schematic netlists.

## Method

The noise bench (`sealock-bench noise`, signoff bench `noise`) runs sl_bias, sl_trimdac, sl_fsdac, sl_ring and
sl_inj at the corner, with the starve-line filter in (FILT high), as in a tracking loop. The injector is
enabled with REF held low, so its pulls stay off as between the pulses of a locked loop. The divider and
retain gate are replaced by the gates of their first stages, because the ring's taps keep those loads off the
ring nodes and their dynamic nodes leave the cold operating point ill-posed.

1. The band and trim for 4.0 GHz are found with short free-running runs (about 0.5% accuracy is enough
   here), and checked at the kick run's resolution of 160 steps a cycle. The check run also gives the core's
   supply current (bias, DACs, ring and injector, on their own supply) over its last three whole periods:
   core_power_mw.
2. One transient holds 50 charge kicks of 0.1 fC, ten on each ring node: five offsets around its falling
   crossing and five around its rising one (-0.20 to +0.09 period), staggered by 0.012 period from node to
   node. All edges of the five nodes are fitted to one period with a delay step for each kick, which gives
   each kick's edge delay per charge (ps/fC). Between kicks the sensitivity is read along straight lines.
3. The same run ends with 4 uA steps into VCP and into VCN, which give the fractional frequency change per
   volt on each (kn, kp). With the filter in, the lines carry 15 pF, so a step is a ramp of about 0.27 mV/ns;
   the windows' mean voltages and periods still give the slope.
4. .noise runs at 48 points of one clean cycle, with the five ring nodes and the starve gates held at their
   values there. Each device's current noise into the node its channel drives is weighted by that node's
   sensitivity: white noise counts as the cycle's mean of h^2 S, flicker as the square of the cycle's mean
   of h sqrt(S).
5. .noise of the bias and DAC chain, with the ring held in reset and the filter in, gives kn v(VCN) +
   kp v(VCP), the frequency noise common to all five stages. It is split into the chain (sl_bias, sl_trimdac
   and sl_fsdac's diodes, legs and pass gates, after the filter) and the filter's own noise (its two resistors
   and the four switches at its capacitors' rail plates).
6. The model (model/rj_estimate.hpp) forms the time error gathered over one REF period from the frequency
   noise, shapes it by e(k+1) = (1 - beta) e(k) + n(k), and integrates it from 1 to 125 MHz.
7. The filter's kT/C is also given in closed form, x^2 = (T / beta)^2 x share x kT/C x (kn^2 + kp^2), with
   share the part of a one-pole kT/C between 1 and 125 MHz, (2/pi)(atan(125 MHz / fp) - atan(1 MHz / fp)),
   and R and C read from sl_fsdac in the netlist (rj_filter_ktc_estimate_ps). It checks the .noise figure.
8. The figure of merit is 10 log10(sigma^2 x P / 1 mW), sigma the rj_ps in seconds and P the core power of
   step 1 (fom_db). sl_div, sl_sampler, sl_retain and sl_ctrl are not in that power.

beta is the corner's own, from a few injections about the transfer curve's zero on a tuned ring
(corner_beta, the routine the supply bench also runs). The result moves little with beta: most of the error
is gathered within one REF period.

The bench writes noise.dat (phase noise by source, free-running and injected; the filter's column last) and
noise_isf.dat (each node's sensitivity at its kicks) in its run folder. `make plot-noise` runs it at ss_cold
and draws doc/plots/noise.png.

## The starve-line filter

Injection corrects phase but not frequency: a frequency error y of the free-running ring leaves a phase error
of about y T / beta, so the bias and DAC chain's low-frequency noise, common to all five stages, passed as
flat phase noise (5.97 and 6.63 ps of 6.58 and 7.22 at ss_cold and ss_hot before the filter). sl_fsdac now
feeds each starve line from its diode through 16 kohm, with 15 pF on the line (a pole at 0.66 MHz; 0.50 MHz
at the slow corners, where rscale and cscale are both 1.15, and 0.92 MHz at the fast ones, both 0.85).

- Capacitance. The filter's own kT/C is common to every stage too. At 10 pF and 1 MHz it gave 1.01 and
  0.97 ps at ss_cold and ss_hot, and the total 2.99 and 3.09 ps; at 15 pF it gives 0.75 and 0.74 ps. The
  cost is area: the blocks bench's analog_area is 18966 um2 at tt against 942 before the filter.
- Switches at the rail plates. Any resistance in series with the capacitor sets a white floor of 4kT Rsw on
  the line above the pole, seen in full by the ring: with kn near 15 /V, a series switch of 1 kohm would
  alone give about 12 ps. The capacitors therefore sit on the line itself, and the switch is at the plate on
  the rail, with the full supply on its gate: 360 rvt fins (NMOS) and 540 (PMOS), about 23 ohm at ss_hot.
  They are still 16 to 20% of the chain and filter noise at 10 MHz.
- Bypass. While FILT is low a transmission gate (24 slvt fins a side) ties the line to its diode, and the
  plates float on 1 Mohm, so a code step sees only the ring's gates: the blocks bench's tables and the
  searches run as fast as before. rvt, not slvt, for the plate switches: slvt leaks 4 nA a fin at 20 mV and
  125 C, which tied the floating plates to their rail within 130 ns and held a band step 9% short for half a
  microsecond at ss_hot; with rvt the bypassed line settles within about 0.6% of a step (VCN) and 1.7% (VCP)
  at ss_hot, the rest over microseconds.
- Engagement. While bypassed, the capacitors keep what the line held microseconds before (a band search
  moves it by tens of mV). Their charge must come through the low-impedance bypassed line, never through R:
  1 mV of stale charge drawn through R holds the line 1 mV off for 240 ns, about 3 ns of phase. So FILT
  drives a 32 us ramp: the plate switches turn on gradually while the bypass is still closed, and the bypass
  opens last, 30 us after FILT rises (ss_hot). In a hand run at ss_hot (bias, DACs and the ring held in
  reset, a 12-band step 0.4 us before FILT, 41 mV of stale charge), the charge bled away over 1 to 8 us and
  VCN only finished its own settling from the bypassed step (0.15 mV); with an 8 us ramp and 10 pF, 15 mV
  of stale charge had pulled VCN 0.12 mV (0.17% of frequency). FILT falling resets both ramps at once and
  closes the bypass. The loop bench's 28 REF cycles end long before the filter is in.
- The other form considered (the capacitor on its own node charged through R all the time, joined to the line by
  a switch) puts the switch in series with the capacitor, and R loads the diode by 1/(gm R), about 8% of each
  code step while bypassed; both are avoided here.

## Supply compensation

S = (df/f)/(dV/V) through bias, DACs and ring, with the filter in. The ring alone, with VCN held and VCP
following VDD, has S = -1.46 at tt (20 MHz, split capacitors removed), and the chain's own low-frequency share
brought it to -0.64 at DC.

- Above the pole, each line carries a split capacitor to the other rail, 10% of its capacitance: VCN follows
  VDD by 10% and VCP by 90%, which adds about +1.44 to S at tt.
- Below the pole, sl_trimdac takes 43 uA (tt) of the band DAC's current through a resistor from ITRIM to VSS.
  ITRIM sits a diode's drop below VDD, so that current rises about 1.6% for 1% of VDD, and the band DAC's
  current about 0.67%; the minimum leg is reduced by the same 43 uA, so the current at trim 0 is as
  before. The share's resistor gives back about 3.5% of each trim step (ITRIM falls as the current rises,
  nUT over the 1 V the resistor would drop at the whole current), which took the band overlap at ff_cold
  (1.11% in CI's blocks run before) to about 0.64% (bands 8 and 9, two single-code runs); the trim bits' resistors are 7% lower to return
  it with some margin: the blocks bench then gives 1.81% at tt and 1.26% at ff_cold.

The supply bench prints S at DC (the supply 1% up and down, each from its operating point), at 20 MHz (a 5 mV
ripple, in phase and in quadrature), and at 1 MHz derived from the two and the filter's pole, taking
S = S_high + (S_dc - S_high) / (1 + j f / fp).

| corner | S at DC | S at 20 MHz (in phase, quadrature) | S at 1 MHz (derived) | pole (MHz) | beta | sij_pp_ps | bench CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | -0.076 | -0.022, -0.0004 | -0.044 | 0.66 | 0.679 | 3.9 | 2.20 |
| ss_cold | -0.073 | +0.129, +0.003 | +0.119 | 0.50 | 0.726 | 12.0 | 2.43 |
| ss_hot | -0.223 | -0.232, -0.002 | -0.230 | 0.50 | 0.664 | 21.7 | 2.36 |
| ff_cold | +0.143 | +0.258, -0.003 | +0.216 | 0.92 | 0.747 | 20.0 | 2.49 |
| ff_hot | -0.103 | -0.161, -0.008 | -0.136 | 0.92 | 0.651 | 14.5 | 2.41 |

Each row is one run of `benches/sealock-bench supply --corner ...` on the netlists of commit 1903c52, two
benches at most sharing the machine with other runs. The window of abs(S) at most 0.15 at DC and 0.2 at 20 MHz holds at tt,
ss_cold and ff_hot, not at ss_hot (DC and 20 MHz) or ff_cold (20 MHz). The split capacitors act through kn
and kp, whose sum falls from 23.8 /V at ss_cold to 16.1 at ss_hot (the starve devices' gm/I falls with
temperature), so the cold corners sit high and the hot ones low; a share that tracks gm/I, or a starve
device with less of it, is what would close the window. The first split, 4.5% a line, left S at 20 MHz at
-0.81 (tt); without split capacitors it is -1.46.

## Results

| corner | ring devices (ps) | bias and DAC chain (ps) | filter (ps) | of which sl_bias, sl_fsdac, sl_trimdac (ps) | kn, kp (/V) | beta | rj_ps | core power (mW) | FOM (dB) | bench CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.75 | 0.41 | 0.75 (kT/C closed form 0.70) | 0.28, 0.29, 0.07 | 14.6, -9.25 | 0.727 | 2.88 | 0.206 | -237.7 | 2.80 |
| ss_hot | 2.86 | 0.44 | 0.74 (0.68) | 0.30, 0.32, 0.08 | 9.95, -6.11 | 0.664 | 2.99 | 0.247 | -236.6 | 2.66 |

Each row is one run of `benches/sealock-bench noise --corner ss_cold` (and ss_hot) on the netlists of commit
1903c52, with other runs sharing the machine. At tt, with 10 pF and a 1 MHz pole, the bench gave 2.94 ps
(ring 2.57, chain 0.74, filter 1.21). Before the filter the same bench gave 6.58 and 7.22 ps.

The limit is 4 ps rms at the slow corner, 3 ps stretch: both are met, the stretch row by 0.01 ps at ss_hot.
The ring's own devices are now nearly all of it: its five NMOS starve devices carry about 60% of its white
noise (12% each). More ring current, or longer or stacked starve devices, would lower it; sl_ring is not
changed here.

## Checks of the method

The kick fit leaves edge residuals below 0.001 ps, and edges settle within 0.25 period of a kick. A
200-cycle transient at tt with a seeded white current noise (22 uA rms every 2 ps) into n1 gave a
per-cycle timing variance of 1.10 to 1.27e-23 s^2 on the edges of n2, n3 and n4, against 0.97e-23 s^2
predicted from n1's measured sensitivity, so the sensitivity and its weighting agree within about 7 to 14%
in rms. That check was run once by hand and is not part of the bench. The .noise points are quasi-static,
so the noise of the ring's inner stack nodes is taken as passing at once into the node they serve. The
filter's .noise figure and its closed form agree within 7%.
