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
| sl_trimdac | analog/sl_trimdac.sp | 8-bit binary trim DAC: ITRIM = Imin + code x Ilsb, about 100 uA + code x 38 nA |
| sl_fsdac | analog/sl_fsdac.sp | band DAC: always-on leg and 15 gate-switched legs, about 7% a band |
| sl_ring | analog/sl_ring.sp | five starved stages, stage 5 the glitch-free pause latch |
| sl_inj | analog/sl_inj.sp | REF buffer and edge-to-pulse injector that corrects early and late edges |
| sl_div | analog/sl_div.sp | TSPC divider, N = 10 to 18, realigned by SYNC at REFB |
| sl_sampler | analog/sl_sampler.sp | strong-arm sampler with the divider's output flop replicated in its clock path |
| sl_retain | analog/sl_retain.sp | clock-retain gate and output buffer |
| sl_core | analog/sl_core.sp | wires the eight cells |
| sl_ctrl | rtl/sl_ctrl.sv | sequencer, tracking filter, lock detector, registers |

## Results

Every figure is from schematic netlists at the typical corner (tt: 0.7 V, 25 C), from the run named beside it.
The loop figures come from the sign-off loop bench (`signoff run signoff/sealock.toml`, its tt run, which is also
`make loop`). Rows that are not measured yet, and every miss, are listed with their reasons in signoff/pending.

| figure | specification | measured | run |
|---|---|---|---|
| transistor loop locked (bench criterion) | locked | **not yet**: DIV to strobe 11.2 ps over the last 16 cycles, window 10 ps | loop bench, tt |
| band and trim found for 4.0 GHz | | band 10, trim 51 (4.0002 GHz free-running) | loop bench, tt |
| injection pull at lock, theta | | -11.8 ps a period, +5.2 ps | loop bench, tt |
| loop CPU time, 48 REF cycles | | 33.2 min (45.5 min with the tuning search) | loop bench, tt |
| deterministic jitter, static phase error, duty, power | 6 ps, 15 ps, 50 +- 4%, 6 mW | not printed: the bench gives them for a locked loop only | loop bench, tt |
| coverage, band 0 trim 0 to band 15 trim 255 | 2.5 to 4.5 GHz | 1.979 to 6.050 GHz | blk_ring_tune, tt |
| least band overlap | 1% | 1.36% | blk_ring_tune, tt |
| injector beta, early / late at 4 GHz | 0.5 to 0.8 | 0.680 / 0.689 | blk_inj_ptc, tt |
| trim DAC LSB, span | LSB at most 0.04% | 0.038%, 9.69% of Imin | blk_trimdac, tt |
| runt pulses as RETAIN moves (16 phases, 2.5 / 4.0 / 4.5 GHz) | 0 | 0 | blk_retain, tt |
| ring supply sensitivity S at 4 GHz | small | -0.76 | blk_ring_supply, tt |
| transistors in the loop | | 373 (bias 14, trim DAC 27, band DAC 50, ring 47, injector 32, divider 135, sampler 32, retain 36) | loop bench netlist check |

At ss_hot and ff_hot the loop also ran its 48 cycles without meeting the window (15.9 and 13.2 ps); at ss_cold and
ff_cold its operating point does not converge yet. Lock time, random and supply-induced jitter and the model's
agreement need the model, which is not built yet.

The loop bench, `sealock-bench loop`, is the command of signoff's `loop` bench. At each corner it finds the
band and trim for 4.0 GHz with short free-running runs of the whole core, builds sl_ctrl for ngspice's d_cosim,
and runs the whole transistor core with sl_ctrl for 48 REF cycles: the ring and divider start in reset, the
controller's resume path turns injection on and aligns the divider through SYNC, and REF steps by +20 ps at
cycle 12. It fails when any of the eight cells is missing, has no transistors or holds a behavioural element.
How the loop was brought up block by block is in doc/bringup.md, the design failures on the way in
doc/failures.md, the review tables in doc/review.md and doc/design_review.rst, and the figures of the blocks
in doc/datasheet.md.

Plots: doc/plots/tuning.png (tuning curves) and doc/plots/lock.png (the loop's phase at the sampler and its
trim code through the step, tt), made by `make plots`.

## Commands

You need ngspice 45 with the ASAP7 kit under $PDK_ROOT, Verilator, g++ and make, and `signoff`, the sign-off
tool that judges the design. Only signoff's last line, SIGNOFF PASS, means the design is signed off; SIGNOFF OPEN
means every failing item is on the open list in signoff/pending.

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at the typical corner (CORNER=name for another), printing its figures |
| `make test` | builds everything from source, runs the measurement tests, lints the RTL, runs `signoff run signoff/sealock.toml` whole and prints signoff/pending |

`.ci/run` installs the build tools and calls `make test`.
