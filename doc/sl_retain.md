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
inverter (INVx1), high at cycle 20 and low at cycle 42 plus `phase` sixteenths of a period, CKOUT into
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

Results (review case R10): see the tables in this section's run log; summary:

RESULTS

## Limits known

LIMITS
