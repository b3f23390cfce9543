# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of
sealock is an estimate. It is built from the ring's impulse sensitivity, measured by charge kicks, and from
device noise, computed by .noise at bias points of the ring's cycle and at the operating point of the bias and
DAC chain. The injection then removes a fraction beta of the accumulated error at every REF edge. Every figure
on this page comes from schematic netlists.

## Method

The noise bench (`sealock-bench noise`, signoff bench `noise`) runs sl_bias, sl_trimdac, sl_fsdac, sl_ring and
sl_inj at the corner. The injector is enabled with REF held low, so its pulls stay off as between the pulses
of a locked loop. The divider and retain gate are replaced by the gates of their first stages, because the
ring's taps keep those loads off the ring nodes and their dynamic nodes leave the cold operating point
ill-posed.

1. The band and trim for 4.0 GHz are found with short free-running runs (about 0.5% accuracy is enough
   here), and checked at the kick run's resolution of 160 steps a cycle.
2. One transient holds 50 charge kicks of 0.1 fC, ten on each ring node: five offsets around its falling
   crossing and five around its rising one (-0.20 to +0.09 period), staggered by 0.012 period from node to
   node. All edges of the five nodes are fitted to one period with a delay step for each kick, which gives
   each kick's edge delay per charge (ps/fC). Between kicks the sensitivity is read along straight lines.
3. The same run ends with 4 uA steps into VCP and into VCN, which give the fractional frequency change per
   volt on each (kn, kp).
4. .noise runs at 48 points of one clean cycle, with the five ring nodes and the starve gates held at their
   values there. Each device's current noise into the node its channel drives is weighted by that node's
   sensitivity: white noise counts as the cycle's mean of h^2 S, flicker as the square of the cycle's mean
   of h sqrt(S).
5. .noise of the bias and DAC chain, with the ring held in reset, gives kn v(VCN) + kp v(VCP), the frequency
   noise common to all five stages.
6. The model (model/rj_estimate.hpp) forms the time error gathered over one REF period from the frequency
   noise, shapes it by e(k+1) = (1 - beta) e(k) + n(k), and integrates it from 1 to 125 MHz.

beta is the corner's own, from a few injections about the transfer curve's zero on a tuned ring
(corner_beta, the routine the supply bench also runs). The result moves little with beta: most of the error
is gathered within one REF period.

The bench writes noise.dat (phase noise by source, free-running and injected) and noise_isf.dat (each
node's sensitivity at its kicks) in its run folder. `make plot-noise` runs it at ss_cold and draws
doc/plots/noise.png.

## Results

| corner | ring devices (ps) | bias and DAC chain (ps) | of which sl_bias, sl_fsdac, sl_trimdac (ps) | beta | rj_ps | bench CPU (min) |
|---|---|---|---|---|---|---|
| ss_cold | 2.75 | 5.97 | 2.77, 5.10, 1.42 | 0.727 | 6.58 | 2.88 |
| ss_hot | 2.87 | 6.63 | 3.26, 5.52, 1.66 | 0.661 | 7.22 | 2.82 |

Each row is one run of `signoff sim signoff/sealock.toml noise --corner ss_cold,ss_hot` on the design with the
band DAC's slvt pass gates, with other runs sharing the machine (CPU minutes under that load). The bench runs at
the slow corners only, where the specification holds the row.

The specification's limit is 4 ps rms (3 ps stretch) at the slow corner, so the row is not met. Before the band
DAC's pass gates went from one-fin lvt to four-fin slvt, the same bench gave 7.94 ps at ss_cold and 10.07 at
ss_hot: one-fin lvt gates with 0.21 V of drive at ss_hot (about 90 kohm) put their channel noise on the leg
gates unfiltered, 61% of the chain's noise power there. Now the chain's largest sources are the band DAC's VCN
diode (22% at ss_hot), its ITRIM diode (13%), the bias filter resistor (12%) and leg 0 (11%); the pass gates are
about 2% each. Reaching 4 ps would need a larger mirror ratio or filtering at VCN, which move the supply
sensitivity and the trim kick; that is not tried yet. In the ring, the five NMOS starve devices carry about 60%
of the white noise (an earlier run, before the pass-gate change).

## Checks of the method

The kick fit leaves edge residuals below 0.001 ps, and edges settle within 0.25 period of a kick. A
200-cycle transient at tt with a seeded white current noise (22 uA rms every 2 ps) into n1 gave a
per-cycle timing variance of 1.10 to 1.27e-23 s^2 on the edges of n2, n3 and n4, against 0.97e-23 s^2
predicted from n1's measured sensitivity, so the sensitivity and its weighting agree within about 7 to 14%
in rms. That check was run once by hand and is not part of the bench. The .noise points are quasi-static,
so the noise of the ring's inner stack nodes is taken as passing at once into the node they serve.
