# sealock datasheet

sealock multiplies a 250 MHz reference by N = 10 to 18. A five-stage current-starved ring runs near N times
the reference, an injector pulls one ring node onto each rising reference edge, and a tracking loop trims the
ring's current so that the sampler sees the divided ring edge meet the reference. This edition of the datasheet
covers the typical corner only. Every figure is from schematic netlists with 0.15 fF on every local net, and
names the run that made it. Figures at the other corners, area, random and supply-induced jitter and the
wire-load table are not measured yet; they are on the open list in signoff/pending.

## Interface

| pin | direction | function |
|---|---|---|
| REF | in | 250 MHz reference; rising edges inject |
| CKOUT | out | N x REF, held low while RETAIN is high; drives 20 fF |
| VDD, VSS | supply | 0.7 V +-5% |
| sl_ctrl registers | in/out | CTRL, NSEL, BAND, TRIM, STATUS, LOCKCFG (below) |

The analog core's control pins (BIAS_EN, T0..T7, F1..F15, N0..N4, SYNC, PAUSE, RST, INJ_EN, RETAIN) are driven
by sl_ctrl, which runs on REF's falling edge.

### Registers of sl_ctrl

| address | name | bits |
|---|---|---|
| 0 | CTRL | 0 start, 1 pause, 2 retain, 3 retain on tracking steps, 4 track enable, 5 resume from held codes |
| 1 | NSEL | 4:0 N, 10 to 18; any other value is refused and sets STATUS.bad_n |
| 2 | BAND | 3:0 band, thermometer-coded to F1..F15 |
| 3 | TRIM | 7:0 trim code; written only while not tracking, read back while tracking |
| 4 | STATUS | 3:0 state, 4 locked, 5 loss of lock, 6 fail, 7 bad_n (read only) |
| 5 | LOCKCFG | 7:0 equal decisions that count as loss of lock (32 after reset) |

In this edition the controller holds the resume path: with CTRL.start and CTRL.resume it enables the bias, waits
64 cycles, resets the ring for 8, turns injection on for 4, pulses SYNC for 2 and then tracks. The band and trim
searches, loss of lock from a rail or a missing REF, automatic relock and the fail flag are not built yet.
RETAIN is released when the lock detector asserts, or on entering tracking on the resume path, where the codes
have not moved. A tracking step under lock does not retain unless CTRL bit 3 is set.

## Typical-corner figures of the blocks

| block | figure | value | run |
|---|---|---|---|
| sl_bias | VBN, settling after EN | 0.312 V, 170 ns | blk_bias, tt |
| sl_trimdac | Imin, LSB, span | 100.06 uA, 38.0 nA (0.038%), 9.69% | blk_trimdac, tt |
| sl_trimdac | DNL, INL (nominal) | 0.004 LSB, 0.045 LSB | blk_trimdac, tt |
| sl_trimdac | ring phase kick of a trim step (55/56, 63/64, 127/128 both ways, band 10) | 0.14 to 1.79 ps | blk_trim_kick, tt (`make review-l1`) |
| sl_fsdac and sl_ring | coverage, band 0 trim 0 to band 15 trim 255 | 1.979 to 6.050 GHz | blk_ring_tune, tt |
| sl_fsdac and sl_ring | band step, least overlap | 6.6 to 7.6%, 1.36% | blk_ring_tune, tt |
| sl_ring | g over the trim span | 0.895 to 0.94 | blk_ring_tune, tt |
| sl_ring | S at the 4 GHz setting (band 10, trim 48) | -0.76 | blk_ring_supply, tt |
| sl_ring | CKBUF duty | 50.8 to 51.3% | blk_ring_tune, tt |
| sl_ring | pause: runt pulses, restart delay | 0, 156 ps | blk_ring_pause, tt |
| sl_inj | beta early / late at 4 GHz | 0.675 / 0.686 | blk_inj_ptc, tt (`make review-r3`) |
| sl_inj | correction of a ring edge 5, 20 and 40 ps early; 5, 20 and 40 ps late | +3.38, +12.25, +13.54 ps; -3.43, -13.63, -22.66 ps | blk_inj_ptc, tt (`make review-r3`) |
| sl_inj | beta at 2.0 GHz and 6.0 GHz | 0.78, 0.59 | blk_inj_ptc, tt, before REFB's starved stage |
| sl_inj | theta at 2.0, 4.0, 6.0 GHz | +6.0, -2.0, -4.4 ps | blk_inj_ptc, tt, before REFB's starved stage; the bench takes REFB as its time reference, so its theta no longer applies |
| sl_div | N = 10 to 18 counted right | 2 to 6 GHz | blk_div, tt, on the netlist before its two reset-hold devices were added; the reset run on the final one |
| sl_div | reload after SYNC over 8 REFB phases | N edges at 7 phases, N + 1 at the half-period tie | blk_div, tt |
| sl_sampler | balance point, D against CLK | 17.3 ps | blk_sampler, tt |
| sl_retain | runt pulses, RETAIN at 16 phases, 2.5 / 4.0 / 4.5 GHz | 0 | blk_retain, tt |
| sl_retain | CKOUT duty at 4 GHz, CKIN to CKOUT | 50.36%, 26.9 ps | blk_retain, tt |

## Loop at the typical corner

The whole transistor core with sl_ctrl, 48 REF cycles at N = 16 with a +20 ps REF step at cycle 12 (sign-off
loop bench, `signoff sim signoff/sealock.toml loop --corner tt`).

| figure | limit | value |
|---|---|---|
| band, trim from the tuning search | | 10, 51 (4.0004 GHz free-running) |
| locked (DIV within 10 ps of the strobe, EARLY both ways, last 16 cycles) | locked | locked, DIV within 4.5 ps |
| deterministic jitter, p-p within a REF period | 6 ps | 3.46 ps |
| static phase error | 15 ps | 2.76 ps |
| CKOUT duty cycle | 46 to 54% | 51.38% |
| power of the analog core | 6 mW | 0.349 mW |
| mean injection pull a period, theta against the replica stage's fall | | -1.17 ps, -13.4 ps |
| CPU time of the 48 cycles, of the whole bench | | 17.8 min, 24.1 min (other runs shared the machine) |

After SYNC the trim walks one LSB every two cycles from the tuned code toward the code where the sampler
balances, backs off at the first reversal, and then wanders between three adjacent codes (48 to 50). The 20 ps
step is corrected by the injection within three cycles. The sampler balances with DIV about 2.5 ps after its
strobe, which the REFB delay in sl_inj absorbs at this corner. Power excludes sl_ctrl, whose share comes with
the flow.

## Plots

- doc/plots/tuning.png: frequency against band at trims 0, 128 and 255 (sealock-bench tuning, tt).
- doc/plots/lock.png: the loop's phase at the sampler and its trim code through the 20 ps step (sealock-bench
  loop, tt).

Both are made by `make plots` from the generators in doc/plots.
