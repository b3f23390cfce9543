# sealock

sealock is an injection-locked ring clock multiplier for the PHY of a wide stacked-memory interface. It takes a
250 MHz reference and delivers N x 250 MHz for N = 10 to 18 (2.5 to 4.5 GHz, 4.0 GHz at N = 16) from one 0.7 V
supply, -40 to 125 C, on the ASAP7 predictive FinFET models. A five-stage current-starved ring is pulled onto
every reference edge by an injector, so the supply noise of the logic beside it cannot accumulate, and a
bang-bang tracking loop trims the ring's current so that the injection only ever corrects a small error.
The circuits are hand-written ngspice subcircuits, the controller is SystemVerilog, and the benches are C++17.

This is a pre-layout design. Every figure below comes from schematic netlists (no layout is drawn on ASAP7).

## Block diagram

```
 REF ──► sl_inj ──REFB──┬──────────────► sl_sampler CLK ──EARLY──► sl_ctrl (SystemVerilog, REF's falling edge)
           ▲ INJ_EN     │                    ▲ D = DIV                 │
           │ NINJ (n3)  └──► sl_div REFB      │                        │ BIAS_EN T0..T7 F1..F15 N0..N4
 sl_bias ─VBN─► sl_trimdac ─ITRIM─► sl_fsdac ─VCP,VCN─► sl_ring ─CKDIV (n2)─► sl_div ─DIV─┘    SYNC PAUSE RST
   ▲ EN            ▲ T0..T7            ▲ F1..F15           │ PAUSE RST        ▲ N0..N4 SYNC     INJ_EN RETAIN
                                                           └─CKBUF─► sl_retain ─► CKOUT (20 fF)
                                                                        ▲ RETAIN
```

| block | file | what it is |
|---|---|---|
| sl_bias | analog/sl_bias.sp | beta-multiplier bias with start-up, VBN filtered at about 5 MHz |
| sl_trimdac | analog/sl_trimdac.sp | 8-bit binary trim DAC: ITRIM = Imin + code x Ilsb, about 100 uA + code x 38 nA; an off bit's current is steered to a dump node held at ITRIM's voltage |
| sl_fsdac | analog/sl_fsdac.sp | band DAC: always-on leg and 15 gate-switched legs, about 7% a band |
| sl_ring | analog/sl_ring.sp | five starved stages, stage 5 the glitch-free pause latch |
| sl_inj | analog/sl_inj.sp | REF buffer and edge-to-pulse injector that corrects early and late edges; REFB, the sampler's and divider's clock, follows a stage starved like the ring |
| sl_div | analog/sl_div.sp | TSPC divider, N = 10 to 18, realigned by SYNC at REFB |
| sl_sampler | analog/sl_sampler.sp | strong-arm sampler with the divider's output flop replicated in its clock path |
| sl_retain | analog/sl_retain.sp | clock-retain gate and output buffer |
| sl_core | analog/sl_core.sp | wires the eight cells |
| sl_ctrl | rtl/sl_ctrl.sv | sequencer, tracking filter, lock detector, registers |

## Results

Every figure is from schematic netlists at the typical corner (tt: 0.7 V, 25 C), from the run named beside it.
The loop figures come from the sign-off loop bench run by `signoff sim signoff/sealock.toml loop --corner tt`
(the same bench as the tt run of `signoff run signoff/sealock.toml` and as `make loop`). Rows that are not
measured yet, and every miss, are listed with their reasons in signoff/pending.

| figure | specification | measured | run |
|---|---|---|---|
| transistor loop locked (bench criterion) | locked | **locked**: DIV within 4.5 ps of the sampler's strobe over the last 16 cycles (window 10 ps), EARLY both ways | loop bench, tt |
| deterministic jitter, p-p within a REF period | at most 6 ps | 3.46 ps | loop bench, tt |
| static phase error, DIV to REFB at the sampler | at most 15 ps | 2.76 ps | loop bench, tt |
| output duty cycle | 50 +- 4% | 51.38% | loop bench, tt |
| power at 4.0 GHz, analog core | at most 6 mW | 0.349 mW (sl_ctrl's share comes with the flow) | loop bench, tt |
| band and trim found for 4.0 GHz | | band 10, trim 51 (4.0004 GHz free-running) | loop bench, tt |
| injection pull a period at lock, theta | | -1.17 ps, -13.4 ps | loop bench, tt |
| loop CPU time | | 17.8 min for the 48 cycles, 24.1 min for the bench with its tuning search | loop bench, tt, with other runs sharing the machine |
| ring phase kick of a trim step, 55/56, 63/64, 127/128 both ways | | 0.14 to 1.79 ps | blk_trim_kick, tt (`make review-l1`) |
| coverage, band 0 trim 0 to band 15 trim 255 | 2.5 to 4.5 GHz | 1.979 to 6.050 GHz | blk_ring_tune, tt (ITRIM from an ideal source) |
| least band overlap | 1% | 1.36% | blk_ring_tune, tt, as above |
| injector beta, early / late at 4 GHz | 0.5 to 0.8 | 0.675 / 0.686 | blk_inj_ptc, tt (`make review-r3`) |
| trim DAC LSB, span | LSB at most 0.04% | 0.038%, 9.69% of Imin | blk_trimdac, tt |
| runt pulses as RETAIN moves (16 phases, 2.5 / 4.0 / 4.5 GHz) | 0 | 0 | blk_retain, tt |
| ring supply sensitivity S at 4 GHz | small | -0.76 | blk_ring_supply, tt |
| transistors in the loop | | 390 (bias 14, trim DAC 39, band DAC 50, ring 47, injector 37, divider 135, sampler 32, retain 36) | loop bench netlist check |

The loop bench at the other corners, from the sign-off run of `.ci/run` on a clean clone (`signoff run
signoff/sealock.toml`, the commit that first locked tt), beside its tt run:

| corner | band, trim tuned | locked | DJ (ps) | SPE (ps) | duty (%) | power (mW) | pull (ps) | trim over the last 16 cycles | bench CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 51 | locked | 3.46 | 2.76 | 51.38 | 0.349 | -1.17 | 48 to 50 | 25.5 |
| ss_hot | 6, 156 | locked | 2.72 | 3.41 | 50.69 | 0.330 | -0.98 | 155 to 156 | 25.0 |
| ff_hot | 5, 211 | locked | 5.51 | 1.90 | 51.30 | 0.522 | +1.39 | 206 to 207 | 27.0 |
| ss_cold, ff_cold | no value | | | | | | | | |

At ss_cold and ff_cold the tuning runs' operating point does not converge (singular inner nodes of sl_div and
sl_retain), so the bench fails there and those rows stay open in signoff/pending. At ff_hot the deterministic
jitter leaves only 8% of its limit. The three corners ran side by side, so their CPU minutes include that load.
Lock time, random and supply-induced jitter and the model's agreement need the model, which is not
built yet.

The loop bench, `sealock-bench loop`, is the command of signoff's `loop` bench. At each corner it finds the
band and trim for 4.0 GHz with short free-running runs of the whole core, builds sl_ctrl for ngspice's d_cosim,
and runs the whole transistor core with sl_ctrl for 48 REF cycles: the ring and divider start in reset, the
controller's resume path turns injection on and aligns the divider through SYNC, and REF steps by +20 ps at
cycle 12. It fails when any of the eight cells is missing, has no transistors or holds a behavioural element.
The loop locked at tt once three changes were made (doc/failures.md): the trim DAC steers an off bit's current to
a dump node at ITRIM's voltage, so a code step no longer kicks the ring's phase; REFB is delayed by a stage
starved like the ring, so the sampler balances where the injection does not pull; and the tracking filter pulls
in one LSB every two cycles, backs off at the first reversal and then steps after four net decisions.
How the loop was brought up block by block is in doc/bringup.md, the design failures on the way in
doc/failures.md, the review tables in doc/review.md and doc/design_review.rst, and the figures of the blocks
in doc/datasheet.md.

Plots: doc/plots/tuning.png (tuning curves) and doc/plots/lock.png (the loop's phase at the sampler and its
trim code through the step, tt), made by `make plots`.

## Commands

You need ngspice 45 with the ASAP7 kit under $PDK_ROOT, Verilator, g++, make and gnuplot, and `signoff`, the
sign-off tool that judges the design. On Debian, `apt-get install build-essential make gnuplot-nox` adds what
the machine lacks; ngspice, Verilator, the kit and signoff come with it. Only signoff's last line, SIGNOFF PASS,
means the design is signed off; SIGNOFF OPEN means every failing item is on the open list in signoff/pending.

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at the typical corner (CORNER=name for another), printing its figures |
| `make plots` | redraws the tuning curves and the lock transient of the last `make loop` at tt (doc/plots) |
| `make review-l1`, `make review-r3`, `make review-r10` | the review runs at tt: trim kick, the injector's transfer curve, RETAIN at 16 phases |
| `make test` | builds everything from source, runs the measurement tests, lints the RTL, runs `signoff run signoff/sealock.toml` whole and prints signoff/pending |

`.ci/run` installs the build tools and gnuplot and calls `make test`.
