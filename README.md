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

Every figure is from schematic netlists, from the sign-off bench named beside it, run by itself at one corner
with `signoff sim signoff/sealock.toml BENCH --corner CORNER` on the commit that carries this table (the same
benches as `signoff run signoff/sealock.toml` in CI). Figures marked "model" come from the loop model on the
corner's fit from the blocks bench's own runs; the random jitter is an estimate (impulse sensitivity and
.noise shaped by the injection). Every miss and every row not yet measured is in signoff/pending with its reason.

### Typical corner (tt: 0.7 V, 25 C)

| figure | specification | measured | bench, source |
|---|---|---|---|
| transistor loop locked (bench criterion) | locked | **locked**: DIV within 3.5 ps of the sampler's strobe over the last 16 cycles (window 10 ps), EARLY both ways | loop, schematic |
| deterministic jitter, p-p within a REF period | at most 6 ps | 5.30 ps | loop, schematic |
| static phase error, DIV to REFB at the sampler | at most 15 ps | 0.77 ps | loop, schematic |
| output duty cycle | 50 +- 4% | 51.39% | loop, schematic |
| power at 4.0 GHz, analog core | at most 6 mW | 0.348 mW (sl_ctrl's share comes with the flow) | loop, schematic |
| band and trim for 4.0 GHz, pull a period, theta | | band 10, trim 80 (3.9992 GHz free-running); +0.13 ps; -15.4 ps | loop, schematic |
| step comparison with the model (settling, peak) | within the specification's % | not printed yet (signoff/pending) | loop |
| range, band 0 trim 0 to band 15 trim 255 | 2.5 GHz or lower to 4.5 GHz or higher | 1.956 to 5.982 GHz | blocks, schematic (bias, both DACs, ring) |
| least band overlap | at least 1% | 1.61% | blocks, schematic |
| trim kick, 55/56, 63/64, 127/128 both ways | | 0.18 to 1.82 ps | blocks, schematic |
| injector beta (early, late) and the sampler's balance | | 0.677 (0.669, 0.683); -0.015 ps | blocks, schematic |
| lock from reset, searches included, worst N | at most 6 us | 5.48 us (N = 14) | blocks, model |
| relock after a pause (stretch) | 12 cycles | 17 cycles: missed | blocks, model |
| analog area from device sizes | (stretch, no limit) | 942 um2 | blocks, device sizes |
| supply-induced jitter, 5 mV at 20 MHz | at most 50 ps p-p | 16.7 ps (S = +0.186, beta 0.676) | supply, schematic S and beta, model |
| random jitter, 1 to 125 MHz | at most 4 ps (held at ss) | 8.26 ps at tt: missed (ring devices 2.57 ps, bias and DAC chain 7.85 ps) | noise, estimate |
| runt pulses as PAUSE and RETAIN move | 0 | 0 | glitch, schematic |
| CKOUT duty over 30 mismatch seeds | 45 to 55% | 49.86 to 53.29% | buffer_mm, schematic |
| sampler offset over 30 seeds | at most 15 ps | no value: the nominal run stopped on "timestep too small" (signoff/pending) | sampler_mm |
| logic bench, reset test | 0 failures, 0 unknowns | 0 of 50 cases failed, 0 unknown outputs (previous run of the bench, unchanged since) | logic, RTL with the model |
| transistors in the loop | | 450 (bias 14, trim DAC 39, band DAC 50, ring 47, injector 41, divider 154, sampler 43, retain 56) | every bench's netlist check |

CPU minutes of each bench at tt, each run with other benches sharing the machine: loop 10.8 (9.2 of them the
28 REF cycles), blocks 5.2, supply 1.8, noise 2.4, glitch 2.1, buffer_mm 1.8. The architecture's shares are
12, 6, 1.5, 3, 3 and 2: the supply bench is 0.3 minutes over its share.

### Other corners

The five-corner table (ss_cold, ss_hot, ff_cold and ff_hot beside tt) is doc/datasheet.md's; the rows that miss
or have no value at a corner are listed in signoff/pending with their best figures.

The loop bench, `sealock-bench loop`, is the command of signoff's `loop` bench. At each corner it takes the band
and trim for 4.0 GHz from three short runs of the bias, DAC and ring chain, checks and corrects the trim on the
whole core (two runs at tt), builds sl_ctrl for ngspice's d_cosim, and runs the whole transistor core with
sl_ctrl for 28 REF cycles: the ring and divider start in reset, the controller's resume path turns injection on
and aligns the divider through SYNC, and REF steps by +20 ps at cycle 8; figures are taken over the last 16
cycles. It fails when any of the eight cells is missing, has no transistors or holds a behavioural element.
How the loop was brought up block by block is in doc/bringup.md, the design failures on the way in
doc/failures.md, the review table in doc/design_review.rst, and the figures of the blocks in doc/datasheet.md.

Plots: doc/plots/tuning.png (tuning curves), doc/plots/lock.png (the loop's phase at the sampler and its trim
code through the step, tt), doc/plots/model_pullin.png (the model's pull-in) and doc/plots/noise.png (phase
noise by source), made by `make plots`, `make model-plots` and `make plot-noise`.

## Commands

You need ngspice 45 with the ASAP7 kit under $PDK_ROOT, Verilator, Icarus Verilog (the logic bench's reset
test), g++, make and gnuplot, and `signoff`, the sign-off tool that judges the design. On Debian,
`apt-get install build-essential make gnuplot-nox` adds what the machine lacks; ngspice, Verilator, Icarus, the
kit and signoff come with it. Only signoff's last line, SIGNOFF PASS,
means the design is signed off; SIGNOFF OPEN means every failing item is on the open list in signoff/pending.

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at the typical corner (CORNER=name for another), printing its figures |
| `make plots` | redraws the tuning curves and the lock transient of the last `make loop` at tt (doc/plots) |
| `make review-l1`, `make review-r3`, `make review-r10` | the review runs at tt: trim kick, the injector's transfer curve, RETAIN at 16 phases |
| `make crossings` | outside CI: the blocks, supply and glitch benches at the crossings of the ranges (ff at 125 C on 0.665 V; passives against transistors), recorded in doc/crossings.md |
| `make corner-table` | after `make test`: the five-corner table of that sign-off run into doc/corners.md |
| `make test` | builds everything from source, runs the measurement tests, lints the RTL, runs `signoff run signoff/sealock.toml` whole and prints signoff/pending |

`.ci/run` installs the build tools and gnuplot and calls `make test`.
