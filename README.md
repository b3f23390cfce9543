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

RESULTS_TABLE

The loop bench, `sealock-bench loop`, is the command of signoff's `loop` bench. At each corner it finds the
band and trim for 4.0 GHz with short free-running runs of the whole core, builds sl_ctrl for ngspice's d_cosim,
and runs the whole transistor core with sl_ctrl for 48 REF cycles: the ring and divider start in reset, the
controller's resume path turns injection on and aligns the divider through SYNC, and REF steps by +20 ps at
cycle 12. It fails when any of the eight cells is missing, has no transistors or holds a behavioural element.
How the loop was brought up block by block is in doc/bringup.md, the design failures on the way in
doc/failures.md, the review tables in doc/review.md and doc/design_review.rst, and the figures of the blocks
in doc/datasheet.md.

## Commands

You need ngspice 45 with the ASAP7 kit under $PDK_ROOT, Verilator, g++ and make, and `signoff`, the sign-off
tool that judges the design. Only signoff's last line, SIGNOFF PASS, means the design is signed off; SIGNOFF OPEN
means every failing item is on the open list in signoff/pending.

| command | what it does |
|---|---|
| `make loop` | the main job: the transistor loop at the typical corner (CORNER=name for another), printing its figures |
| `make test` | builds everything from source, runs the measurement tests, lints the RTL, runs `signoff run signoff/sealock.toml` whole and prints signoff/pending |

`.ci/run` installs the build tools and calls `make test`.
