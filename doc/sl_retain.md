# sl_retain: clock retain gate and output buffer

First cut, sized at tt (0.7 V, 25 C). Cell: analog/sl_retain.sp. Bench: benches/blk_retain.sp.

## Function

Ports: `VDD VSS CKIN RETAIN CKOUT`. CKOUT = CKIN while RETAIN is low; RETAIN high holds CKOUT low.
RETAIN comes from the REF domain and may move at any phase of CKIN.

    RETAIN -> inverter -> TSPC flop -> TSPC flop -> latch (open while CKIN low) -> NAND with CKIN -> 3 inverters -> CKOUT

- Two TSPC flops on rising CKIN synchronise RETAIN. The first flop's inverted output feeds the second
  directly: a TSPC output only dips low just after an edge, and a first stage with CKIN high ignores a low input.
- The enable latch is a single-phase two-stage latch whose pull-ups are cut while CKIN is high. The second
  flop's output also feeds it directly, for the same reason; that output stage has one fin so that it moves
  after the latch has closed.
- The enable changes only while CKIN is low, so the NAND never cuts a pulse short.
- Buffer: NAND (2/3 fins), inverters of 3, 8 and 26 P / 22 N fins into 20 fF. The PMOS of the last stage is
  wider so that CKIN to CKOUT rise and fall delays match.
- Latency: RETAIN reaches CKOUT on the third CKIN rising edge after it is sampled.

36 devices (budget 45), 120 fins, all LVT, one gate length.

## Figures

Bench: CKIN from a 50% PULSE with 15 ps edges through two kit inverters (INVx2), RETAIN through a kit
inverter (INVx2), high at cycle 20 and low at cycle 42 plus `phase` sixteenths of a period, CKOUT into
20 fF, 64 periods. Step: a 200th of a period, at most 1 ps. The cell has its own supply.

| figure | meaning |
|---|---|
| runt_pulses | CKOUT pulses, high or low, shorter than 40% of a period, over the whole run |
| held_pulses | CKOUT rising edges from 4 periods after RETAIN rises until it falls |
| held_peak_mv | highest CKOUT over that window |
| shortest_pulse_pct | shortest CKOUT pulse, high or low, in % of a period |
| duty_pct | CKOUT duty over 10 whole periods while enabled |
| duty_in_pct | CKIN duty at the cell's input over two periods of that window |
| t_delay_ps, t_delay_fall_ps | CKIN to CKOUT at mid-supply, rising and falling |
| i_avg_ua, i_held_ua | the cell's mean supply current while enabled and while held |

Review case R10, deck benches/blk_retain.sp, run folder build/dev/retain/run_tt (tt), 16 phases each:

| CKIN | runt_pulses (16 phases) | held_pulses | shortest_pulse_pct | duty_pct | duty_in_pct | t_delay_ps | t_delay_fall_ps | i_avg_ua | i_held_ua |
|---|---|---|---|---|---|---|---|---|---|
| 2.5 GHz | 0 | 0 | 49.76 | 50.22 | 50.13 | 26.87 | 27.23 | 48.4 | 2.04 |
| 4.0 GHz | 0 | 0 | 49.62 | 50.36 | 50.21 | 26.87 | 27.23 | 77.4 | 3.22 |
| 4.5 GHz | 0 | 0 | 49.58 | 50.40 | 50.24 | 26.87 | 27.23 | 87.1 | 3.61 |

Total runts over the 48 runs: 0. (These runs drove RETAIN through INVx1; the deck now uses INVx2, the one kit
cell the driver writes; 4 GHz, phases 0 and 8 again: the same figures to 0.02 ps.) Every figure but shortest_pulse_pct is the same at all 16 phases; the
shortest pulse is the CKOUT half period itself (no pulse is cut when RETAIN moves). held_peak_mv is 0.01.
Power at 4 GHz, tt: 77.4 uA x 0.7 V = 54 uW (budget 250 uW), of which the 20 fF load takes about 39 uW.
The cell adds 0.15% to the duty of its CKIN at 4 GHz (rise and fall delays within 0.4 ps).

First look at the corners (same deck, phases 0 and 8, run folders build/dev/retain/run_ss_hot and run_ff_cold):

| corner | CKIN | runt_pulses | duty_pct | duty_in_pct | t_delay_ps | t_delay_fall_ps | i_avg_ua |
|---|---|---|---|---|---|---|---|
| ss_hot | 2.5 / 4.0 / 4.5 GHz | 0 / 0 / 0 | 50.21 / 50.33 / 50.38 | 50.21 / 50.33 / 50.38 | 36.74 | 36.74 | 45.3 / 72.3 / 81.3 |
| ff_cold | 2.5 / 4.0 / 4.5 GHz | 0 / 0 / 0 | 50.24 / 50.38 / 50.42 | 50.11 / 50.17 / 50.19 | 20.45 | 20.96 | 52.6 / 84.2 / 94.7 |

A bisection of the RETAIN phase at 4 GHz, tt (the point where the first flop takes RETAIN one cycle later)
gave no runt on either side of the boundary, down to 0.04 ps apart (phases -0.3433 and -0.3408 sixteenths;
build/dev/retain/bisect_tt.txt). At 2.0 and 6.0 GHz (tt, phases 0 and 8): no runt, duty_pct 50.18 and
50.53 for duty_in_pct 50.10 and 50.31, i_avg_ua 38.7 and 116.0.

## Limits known

- The flops and the latch are dynamic. With CKIN stopped (a ring pause) their floating nodes drift: at tt,
  25 C, 0.6 to 0.7 mV/ns on the flop outputs with CKIN stopped low, and 0.3 mV/ns on the enable with CKIN
  stopped high while enabled (deck build/dev/retain/stop.sp, CKIN through 1 kohm, four 100 ns stops: held or
  enabled, CKIN stopped low or high; no runt in that run). Extrapolated, the state is lost within about a
  microsecond at tt and sooner hot; the first one or two CKIN edges after the ring restarts can then pass a
  full pulse while held, or a short one if a node sits near mid-supply. Until a static latch and keepers
  are added (not designed; likely beyond 45 devices), hold RETAIN high from before a pause until three CKIN
  cycles after it, and do not count on CKOUT in the first two cycles after a resume.
- TSPC flops resolve a near-edge RETAIN by the gain of the stages that follow (flop, latch, NAND,
  buffer), not by regeneration over time.
- The latch closes on the same CKIN edge that moves the second flop's output. At tt, 4 GHz, that output
  starts to move when CKIN has reached 0.55 V and crosses mid-supply 6.3 ps after CKIN does; while enabled
  it also dips to 0.39 V after every rising edge (the TSPC evaluation glitch). The latch ignores both (its
  first node stays below 8 mV). Check this at ff_hot and under mismatch.
- At tt CKIN runs to 6 GHz; the enable must settle within half a period after CKIN falls.
