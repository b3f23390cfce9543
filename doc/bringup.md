# Loop bring-up

The loop was first closed with every block a behavioural stand-in (benches/behavioural/, ngspice B-sources and
XSPICE with their delays set), then one block at a time was swapped for its transistor cell. Every step is one
run of `sealock-bench loop --corner tt --stand-in LIST` at tt: the tuning search for 4.0 GHz, then 48 REF cycles
of the closed loop with sl_ctrl in d_cosim, aligned through SYNC and with a +20 ps REF step at cycle 12.
`locked` is the bench's criterion over the last 16 REF cycles (DIV within 10 ps of the sampler's strobe, and
EARLY both ways). Figures of a step with stand-ins are not sign-off figures: stand-ins draw no realistic supply
current, so the power column counts only what was transistors plus the stand-ins' resistors.

| step | swapped in | still stand-ins | band, trim | locked | DIV-strobe max (ps) | DJ (ps) | SPE (ps) | duty (%) | loop CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | none | all eight | 6, 199 | 1 | 2.8 | 1.5 | 2.1 | 50.0 | 2.6 |
| 1 | sl_bias | seven | 6, 199 | 1 | 2.8 | 1.5 | 2.1 | 50.0 | 3.4 |
| 2 | sl_trimdac | six | 6, 190 | 1 | 6.5 | 3.5 | 1.7 | 50.0 | 5.6 |
| 3 | sl_fsdac | ring, inj, div, sampler, retain | 7, 207 | 1 | 5.3 | 3.5 | 1.4 | 50.0 | 7.9 |
| 4 | sl_retain | ring, inj, div, sampler | 7, 207 | 1 | 5.3 | 2.7 | 1.4 | 50.3 | 10.4 |
| 5 | sl_sampler | ring, inj, div | 7, 207 | 1 | 5.5 | 7.4 | 3.5 | 50.4 | 12.3 |
| 6 | sl_div | ring, inj | 7, 207 | 1 | 8.8 | 7.7 | 6.9 | 50.4 | 23.2 |
| 7 | sl_ring | inj | 9, 216 | 0 | 66.0 | - | - | - | 27.5 |
| 8 | sl_inj | none | 10, 51 | 0 | 11.2 | - | - | - | 33.2 |
| 9 | repairs below | none | 10, 51 | 1 | 4.5 | 3.46 | 2.76 | 51.4 | 17.8 |
| 10 | revised cells (logic, model and corners) | none | 10, 80 | 1 | 3.5 | 5.30 | 0.77 | 51.4 | 9.2 |

Notes on the steps:

- Steps 0 to 2 were run again after the sampler stand-in was mended (doc/failures.md); the first step 2 had
  missed the lock window through the stand-in's own measurement offset.
- Before step 3 the band DAC and ring stand-ins were re-pointed at the real ring's starve device (32 fins,
  65.5 uA at 4 GHz), so that a stand-in and a transistor cell can face each other across VCN and VCP.
- From step 5 on, the operating point is solved with the ring and divider in reset and the dynamic cells'
  internal nets held; steps 0 to 4 started with the ring and divider running (doc/failures.md, loop start).
- Steps 5 and 6 show a pull of about -8.5 ps a period: the injector stand-in meets the ring stand-in 8.5 ps
  after its free-running edge, which the stand-ins' fixed delays set, and which the deterministic jitter shows.
- Step 7 did not lock: the injector stand-in's fixed delays were set against the ring stand-in, so against the
  real ring its instant fell 165 ps from NINJ's free-running edge, outside what the injection can pull. The
  stand-in was not refitted; step 8 swapped the real injector in, whose replica stage tracks the ring.
- Step 8 is the whole transistor loop, the sign-off loop bench at tt (`signoff run`, its tt run). It ran all
  48 cycles but missed the 10 ps window by 1.2 ps: the trim DAC's switching kicks the ring's phase by about
  15 ps at each code change, and the sampler balances about 17 ps from the injection instant, so the pull is
  -11.8 ps a period and tracking had not settled by the end (doc/failures.md). DJ, SPE, duty and power are
  printed only for a locked loop, so step 8 has none. Its theta is +5.2 ps against the replica stage's fall.
  A second attempt with the trim DAC's bits steered to VDD while off did not lock either (doc/failures.md).
- Step 9 is the whole transistor loop after three repairs (doc/failures.md): the trim DAC steers each off bit's
  current to a dump node at ITRIM's voltage, REFB is delayed by a stage starved like the ring so that the
  sampler balances where the injection does not pull, and the tracking filter pulls in one LSB every two cycles,
  backs off at the first reversal and then steps after four net decisions. Its run is
  `signoff sim signoff/sealock.toml loop --corner tt`. It locked: the trim walked from the tuned code 51 to 47
  and then wandered between 48 and 50, the pull was -1.17 ps a period and theta -13.4 ps, and the core drew
  0.349 mW. Its 17.8 CPU minutes were measured while other runs shared the machine.
- Step 10 is the whole transistor loop on the cells revised for the corners (the divider and retain gate
  defined in reset, the sampler balanced on its strobe, the bias on a threshold step) with the complete
  sl_ctrl, 28 REF cycles with the step at cycle 8, tuned from the chain's code (band 10, trim 92 from the chain,
  corrected to trim 80 on the whole core at 3.9992 GHz). Its run is `signoff sim signoff/sealock.toml loop
  --corner tt`: locked, pull +0.13 ps a period, theta -15.4 ps, 0.348 mW, 9.2 CPU minutes for the 28 cycles and
  10.8 for the bench, with other runs sharing the machine.

## Other N and a supply step (C9 and C10)

`make loop N=10` and `make loop N=18` run the loop bench at N x 250 MHz (`sealock-bench loop --param n=N`): the
tuning from the chain's code to the target, the step fit, and the same 22 REF cycles with the +20 ps step at
cycle 6 and back at cycle 14. Both at tt, at commit b63c03f, the two side by side, each on one ngspice thread, with other runs
sharing the machine:

| N | target (GHz) | chain code | tuned band, trim (GHz) | locked | lock-window DIV-REFB max (ps) | SPE (ps) | theta (ps) | pull (ps a period) | trim start to end | DJ (ps) | duty (%) | power (mW) | settle / peak err (%) | loop / bench CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 2.5 | 3, 96 | 3, 109 (2.50098) | 1 | 2.61 | -0.54 | -9.47 | -6.46 | 109 to 107 | 1.24 | 51.25 | 0.281 | 35.9 / 26.8 | 5.8 / 9.0 |
| 18 | 4.5 | 11, 200 | 11, 195 (4.49985) | 1 | 3.96 | +0.46 | -11.70 | -1.65 | 195 to 194 | 2.08 | 51.15 | 0.403 | 13.7 / 15.6 | 10.6 / 12.9 |

Both lock. At N = 10 the injection still retards the ring by 6.46 ps a period where the sampler balances (the
plan's P5 allows 1.5 ps; at N = 16 the loop bench's figure is -2.08 ps at tt), so the alignment at N = 10 is
not yet where C10 asks; at N = 18 the pull is -1.65 ps. The model's step against the transistor run's misses by
more at N = 10 (the -20 ps step's decay 0.97 cycles on transistors against 0.63 in the model).

`make supply-step` (STEP_MV = -20 unless given) runs the loop bench at N = 16 with no REF step and the core's
supply (sl_core's VDD, not the bench cells') stepped by STEP_MV with a 100 ps edge 1 ns after REF's rise of cycle
12 of 32 (`sealock-bench loop --param supply_step_mv=MV`), and prints whether lock held: no REF period without 16
ring edges after the step and, over the last 8 cycles, DIV within 10 ps of REFB with EARLY both ways. Each cycle's
DIV minus REFB, ring count, EARLY, trim, LOCKED, LOL and RETAIN go to build/supply-step/tt_MVmv/loop/trace.txt.
In these 32 cycles sl_ctrl runs on the resume path and never asserts LOCKED (its lock test takes four 8-cycle
windows and a 64-cycle count), so it cannot raise LOL here; the model's supply step and the logic case
supply_step cover the flag.

-20 mV at tt, built at commit 27ca9dc (the loop code as at e74d006) (`make supply-step`, 15.9 CPU minutes for the bench, 14.3 for the 32 cycles): no
slip (16 ring edges in every REF period); DIV minus REFB went from +0.9 ps at the step to +9.0 ps two cycles
later, back through 0 at cycle 21 and to -3.5 ps at the end, while the trim walked 58, 59, 61 and back to 59;
EARLY stayed 1 over the last 8 cycles as the trim was still coming back, so the bench's lock test over them
fails (supply_lock_held = 0) with the phase within 9 ps of REFB throughout. LOCKED, LOL stayed 0 and RETAIN low.
The review's run of the same step (C9, on the cells before its repairs) slipped a whole stage by 9 cycles after it.

+20 mV at tt, commit e74d006 (`make supply-step STEP_MV=20`, 17.2 CPU minutes for the bench, 15.7 for the 32
cycles): no slip; DIV minus REFB went from +0.9 ps at the step to -7.1 ps three cycles later, back through 0 at
cycle 21 and to +3.6 ps at the end, the trim 58, 59, 58 and 59; EARLY stayed 0 over the last 8 cycles, so the
lock test over them fails (supply_lock_held = 0) with the phase within 8 ps of REFB throughout. LOCKED and LOL
stayed 0, RETAIN low. Both steps hold the ring in the injection on the present cells; whether sl_ctrl's tracking
then settles without raising LOL is the model's question (doc/model.md, supply step), as 32 cycles do not reach
its lock.
