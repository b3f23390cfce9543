# sl_retain: clock retain gate and output buffer

First cut, sized at tt (0.7 V, 25 C). Cell: analog/sl_retain.sp. Bench: benches/blk_retain.sp.

## Function

Ports: `VDD VSS CKIN RETAIN CKOUT`. CKOUT = CKIN while RETAIN is low; RETAIN high holds CKOUT low.
RETAIN comes from the REF domain and may move at any phase of CKIN.

    RETAIN -> inverter -> flop (set by RETAIN) -> flop -> latch (open while CKIN low) -> NAND with CKIN -> 3 inverters -> CKOUT

- The two flops and the latch are static transmission-gate stages clocked by CKIN and one local inverter
  (ckb). Every storage node is driven at either clock level, so the state holds through a pause of any
  length and no node floats at the operating point.
- RETAIN sets the first flop's output at once (its slave drives through a NOR with RETAIN). The second flop
  and the latch keep that asynchronous move away from the gate: it reaches the enable only through the
  second flop's rising-edge sample and the latch, which changes only while CKIN is low. The release is
  sampled by both flops.
- The enable changes only while CKIN is low, so the NAND never cuts a pulse short. The latch closes on the
  same rising edge that moves the second flop's output; ckb's inverter is three fins beside ten one-fin
  gates so that the latch's NMOS turns off before that output arrives.
- Buffer: NAND (2/3 fins), inverters of 3, 8 and 26 P / 22 N fins into 20 fF, unchanged from the first cut.
- Latency: a release reaches CKOUT on the second or third CKIN rising edge after it; an assertion holds
  CKOUT from the first or second.
- Power-up: with RETAIN high and CKIN low (the ring in reset) the first flop is set, while the second flop
  and the latch keep whichever state they solved to. The first CKIN rising edge after a ring reset can
  therefore pass one whole pulse before the hold reaches the gate. A cell with no reset port cannot define
  that state from RETAIN without an asynchronous path to the enable, which would give runts.

- Every net has a path to a rail in every static state: the NOR's series node p1 is tied to VSS while
  RETAIN is high (where N1k is off), and the NAND's series node d4 to VDD while the enable is low (where
  N4d is off, and with CKIN low N4c too). Each tie is off in the running state, on a node that is static
  there (p1 at VDD, d4 at VSS), so the decks solve their operating points with no hold and no shunt.

58 devices (36 in the first cut, 56 before the two ties), all LVT, one gate length.

## Figures

The tables of this section were measured on the first cut (dynamic TSPC flops and latch, 36 devices) and
are kept as its record; the static cell's figures are in the glitch bench section below.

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

## Glitch bench

`sealock-bench glitch` (signoff bench `glitch`) runs sl_ring with this cell on its CKBUF into 20 fF. The ring is
biased by ideal VCP and VCN sources taken from a DC sweep of sl_fsdac at band 8 against a bench current (the
bias and trim DAC stand aside to keep the bench within 3 CPU minutes); the current is corrected until the
ring runs within 3% of 2.5 and of 4.5 GHz. RST, PAUSE and RETAIN come from PWL sources with 15 ps edges
through 1 kohm. At each setting one transient moves RETAIN (release, then assertion 3 periods later) at 16
phases a sixteenth apart, then PAUSE (held 2 periods) at 16 phases. A 1 us pause runs on two lanes at the
4.5 GHz setting, one held by RETAIN and one passing, in three legs handed on by their end state (.ic of every
node): run into the pause, the pause itself with 1 ns steps, and the resume. runt_pulses counts CKOUT pulses
shorter than 40% of a period, high or low, and excursions past a quarter of the supply that turn back, over
every run. The bench fails when CKOUT passes an edge while held or paused.

Figures of `benches/sealock-bench glitch --corner C` (the signoff bench `glitch`), schematic, one run a corner on
a machine shared with other runs (load average 7 to 10 on 8 cores):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| runt_pulses (66 cases) | 0 | 0 | 0 | 0 | 0 |
| edges while held or paused | 0 | 0 | 0 | 0 | 0 |
| ring at the 2.5 / 4.5 GHz settings (GHz) | 2.476 / 4.563 | 2.479 / 4.616 | 2.485 / 4.617 | 2.503 / 4.542 | 2.506 / 4.553 |
| shortest CKOUT pulse, 2.5 / 4.5 GHz (% of a period) | 48.2 / 48.3 | 47.9 / 48.1 | 47.3 / 48.7 | 47.9 / 47.8 | 46.6 / 48.5 |
| enable movement while CKIN is high (mV) | 28.4 | 24.0 | 26.8 | 31.9 | 33.4 |
| largest drift of a stored node over 1 us paused (mV) | 0.0003 | 0.00002 | 0.009 | 0.00001 | 0.012 |
| widest gap between case phases (sixteenths) | 1.03 | 1.04 | 1.03 | 1.02 | 1.02 |
| CKOUT edges at start-up with RETAIN high | 1 | 1 | 1 | 1 | 1 |
| CPU minutes | 2.67 | 2.53 | 2.57 | 2.56 | 2.57 |

The enable's movement while CKIN is high is clock feedthrough of the latch's transmission gates; the hold
race at the latch would show as a swing of half the supply. The same bench on the first cut at ss_hot
(netlist given through SIGNOFF_NETLIST) drifts 667 mV on the second flop's output over the 1 us pause and
passes a clock edge while held after the resume, so it fails.


The static cell on benches/blk_retain.sp at 4 GHz, RETAIN at phase 0 (`sealock-bench block blk_retain --corner C
--param fck=4g --param phase=0`):

| corner | runt_pulses | held_pulses | duty_pct | duty_in_pct | t_delay_ps | t_delay_fall_ps | i_avg_ua | i_held_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 50.34 | 50.22 | 26.93 | 27.23 | 77.0 | 1.76 |
| ss_cold | 0 | 0 | 50.40 | 50.26 | 31.23 | 31.59 | 70.8 | 1.50 |
| ss_hot | 0 | 0 | 50.30 | 50.35 | 36.85 | 36.74 | 71.8 | 1.83 |
| ff_cold | 0 | 0 | 50.37 | 50.17 | 20.48 | 20.96 | 83.8 | 2.03 |
| ff_hot | 0 | 0 | 50.31 | 50.18 | 23.94 | 24.28 | 85.6 | 2.65 |

The first cut gave one runt at ss_cold on the same run, from the supply ramp at the start.

## Limits known

- The first CKIN pulse after power-up can pass (see Function).
- A stopped-clock detector that set the second flop while RETAIN is high and CKIN has stayed low for
  2 to 5 ns was tried for the start pulse and left out: its force on the slave left the glitch deck's
  ss_cold operating point unsolved (NaN in every stepping method).
