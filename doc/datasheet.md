# sealock datasheet

sealock is an injection-locked ring clock multiplier for the PHY of a wide stacked-memory interface. It takes a
250 MHz reference (REF) and delivers CKOUT at N x REF for N = 10 to 18 (2.5 to 4.5 GHz, 4.0 GHz at N = 16) from
one 0.7 V supply, -40 to 125 C, on the ASAP7 predictive FinFET models. A five-stage current-starved ring runs
near N x REF, an injector pulls one ring node onto every rising REF edge, so the supply noise of nearby logic
cannot accumulate, and a bang-bang tracking loop trims the ring's current so that the injection only corrects a
small error. The IP is two parts: the analog core sl_core (analog/sl_core.sp, eight hand-written ngspice
subcircuits) and its controller sl_ctrl (rtl/sl_ctrl.sv, SystemVerilog). This is a pre-layout design, and every
figure below comes from schematic netlists or from the loop model, as marked.

## Pins

A PHY integrator connects these pins:

| pin | part | direction | function |
|---|---|---|---|
| REF | sl_core, and sl_ctrl's clk | in | 250 MHz reference, rail to rail at VDD; its rising edges inject, its falling edges clock sl_ctrl |
| CKOUT | sl_core | out | N x REF, held low while RETAIN is high; benched into 20 fF |
| VDD, VSS | sl_core | supply | 0.7 V +-5% |
| rst_n | sl_ctrl | in | asynchronous reset, active low |
| reg_addr[3:0], reg_wdata[15:0], reg_we | sl_ctrl | in | register port, written on REF's falling edge |
| reg_rdata[15:0] | sl_ctrl | out | read data, combinational from reg_addr |
| locked, lol, fail | sl_ctrl | out | status flags, also in STATUS |

sl_ctrl drives the core's control pins, and the core returns DIV and EARLY:

| sl_ctrl port | sl_core pin | function |
|---|---|---|
| bias_en | BIAS_EN | enables sl_bias |
| trim[7:0] | T7..T0 | trim DAC code, trim[0] to T0 |
| band_therm[14:0] | F15..F1 | band DAC, thermometer code, band_therm[i] = (band > i) to F(i+1) |
| nsel[4:0] | N4..N0 | divider modulus, binary |
| div_sync | SYNC | realigns the divider on the ring edge after the injected one |
| filt | FILT | puts the starve-line filter in: low closes its bypass, high engages its capacitors over about 32 us and then opens the bypass |
| pause | PAUSE | stops the ring in its pause latch and holds the divider in reset |
| ring_rst | RST | ring reset |
| inj_en | INJ_EN | injection enable |
| retain | RETAIN | holds CKOUT low |
| div | DIV | divided ring clock, about REF's rate; drives one INVx2 input, as in the loop bench |
| early | EARLY | sampler decision, 1 when DIV rose before REFB; drives one INVx2 input, as in the loop bench |

## Supply and conditions

sl_core runs from one supply, VDD = 0.7 V +-5%, over -40 to 125 C. It is signed off at five corners, set in
signoff/sealock.limits.toml. Resistors and capacitors are the ideal elements scaled by the corner, and every
local net carries 0.15 fF.

| corner | devices | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 0.700 V | 25 C | nominal |
| ss_cold | ss | 0.665 V | -40 C | +15% |
| ss_hot | ss | 0.665 V | 125 C | +15% |
| ff_cold | ff | 0.735 V | -40 C | -15% |
| ff_hot | ff | 0.735 V | 125 C | -15% |

The analog core's power at 4.0 GHz is the power row of the table below (the transistor loop at tt). sl_ctrl's
supply, area and power come with the logic flow, which has not been run yet.

The benches drive REF from a 50% source with 15 ps edges through two ASAP7 INVx2 cells on their own supply at
the corner's VDD, and load CKOUT with 20 fF. DIV and EARLY each drive one INVx2 input, as in the loop bench. The
loop settles where the sampler balances, and that balance moves with DIV's load: with DIV and EARLY each into an
INVx1 the settled deterministic jitter misses the specification's 6 ps at ss_cold.

## Clocking of sl_ctrl

sl_ctrl is clocked by REF and acts on its falling edge. Codes therefore change half a REF period (2 ns) away from
the rising edge, where the sampler decides and the injector pulls. EARLY is captured on the same falling edge,
so each decision acts on the trim one half period after it is made.

DIV has REF's rate but not its phase during the searches, so it is counted in its own domain by a 10-bit Gray
counter clocked by DIV, which two flops bring into the REF domain. In the other direction a 3-bit Gray count of
REF edges goes through two flops into the DIV domain, where a watchdog clocked by DIV flags REF missing after 8
DIV edges without a REF edge. That flag acts on inj_en, retain, locked and lol directly, without waiting for
REF, so these outputs can change asynchronously to REF while REF is missing. A host that reads locked or lol as
pins must synchronise them.

The register port is in REF's falling-edge domain. reg_addr, reg_wdata and reg_we must meet setup and hold to
that edge, and a host on another clock must bring its writes across. While REF is stopped no write is taken.
rst_n resets every flop of both domains asynchronously. The RTL does not synchronise its release, so you must
release rst_n synchronously to REF's falling edge.

## Registers

Unused bits read 0, and writes to them are ignored, except in NSEL, where the whole written word is checked.
Addresses 6 to 15 read 0 and ignore writes.

| address | register | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 start | 0 | RW | runs the start-up sequence; clearing it returns the controller to idle from any state (bias off, locked, lol and fail cleared) |
| | | 1 pause | 0 | RW | pauses the ring while tracking; clearing it resumes |
| | | 2 retain | 0 | RW | holds CKOUT low regardless of lock |
| | | 3 retain_track | 0 | RW | raises RETAIN for the cycle of every tracking step |
| | | 4 track | 0 | RW | lets the tracking filter step the trim; clear in tracking is manual mode |
| | | 5 resume | 0 | RW | start skips both searches and runs from the held BAND and TRIM |
| | | 6 auto_relock | 0 | RW | a failed acquisition starts a full search, up to two, then fail; clear, it sets fail. A loss of lock or of REF relocks from the held codes either way |
| 1 | NSEL | 4:0 N | 16 | RW | divider modulus. A written word (all 16 bits) outside 10 to 18 is refused and sets STATUS.bad_n; a legal one clears bad_n and, while not idle, reruns the whole sequence (also when N is unchanged) |
| 2 | BAND | 3:0 band | 0 | RW | band code; reads back the band in use. Taken in any state. While not idle a write reruns the sequence from the ring reset with the trim search alone in the written band, or with the held codes when CTRL.resume is set. The full search overwrites a band written while idle unless CTRL.resume is set |
| 3 | TRIM | 7:0 trim | 128 | RW | trim code; reads back the code in use. Taken only in idle or in manual mode (tracking with CTRL.track clear) and refused otherwise, without a flag. A write raises RETAIN for 8 cycles |
| 4 | STATUS | 3:0 state | 0 | R | sequencer state (table below) |
| | | 4 locked | 0 | R | lock declared, and REF not missing |
| | | 5 lol | 0 | R | loss of lock since the last lock, or REF missing while locked |
| | | 6 fail | 0 | R | the controller is in its fail state |
| | | 7 bad_n | 0 | R | the last NSEL write was refused |
| | | 8 ref_lost | 0 | R, write clears | REF went missing; stays set until STATUS is written (any value), and reads 1 while REF is still missing |
| 5 | LOCKCFG | 7:0 | 32 | RW | run length, in REF cycles, of equal decisions and of pushes past a trim rail that counts as a loss of lock; 0 acts as 1 |

Clearing CTRL.start leaves bad_n and ref_lost as they are. CTRL is written as a whole word, so keep the bits you
want each time you write it. The logic bench's default word is 0x0051 (start, track, auto_relock). The
transistor loop bench starts with 0x0031 (start, track, resume).

### States and the core's controls

The cycles are REF cycles as the RTL counts them. RETAIN is high in every state but tracking (next sections).

| state | name | cycles | BIAS_EN | RST | PAUSE | INJ_EN | SYNC | what happens |
|---|---|---|---|---|---|---|---|---|
| 0 | idle | | 0 | 0 | 0 | 0 | 0 | bias off, so the ring has no current |
| 1 | bias wait | 64 | 1 | 0 | 0 | 0 | 0 | bias settles; the ring is neither reset nor paused |
| 2 | ring reset | 8 | 1 | 1 | 1 | 0 | 0 | ring reset and paused, divider held |
| 3 | band search | 480 | 1 | 0 | 0 | 0 | 0 | four counts at trim 0 (three and a recount when a coarse count meets the target: 472) |
| 11 | trim search | 408 | 1 | 0 | 0 | 0 | 0 | three counts; 672 when the trim lands in the 32 codes at a rail, 672 more when the band steps, 264 more for a count at a rail |
| 4 | injection settle | 4 | 1 | 0 | 0 | 1 | 0 | the ring is pulled onto REF |
| 5 | SYNC | 2 | 1 | 0 | 0 | 1 | 1 | the divider reloads |
| 6 | SYNC wait | 2 | 1 | 0 | 0 | 1 | 0 | |
| 7 | track | | 1 | 0 | 0 | 1 | pulses | tracking filter and detectors run |
| 8 | pause | 1 | 1 | 0 | 0 | 0 | 0 | injection off before the ring stops |
| 9 | paused | | 1 | 0 | 1 | 0 | 0 | ring stopped, codes held |
| 10 | restart | 2 | 1 | 0 | 0 | 0 | 0 | ring running again, injection still off |
| 12 | fail | | 1 | 0 | 0 | 0 | 0 | ring free-running, injection off, RETAIN high |

INJ_EN is also low while the watchdog flags REF missing. In tracking, SYNC pulses for 2 cycles after every 16
equal decisions while the loop is acquiring (below).

## Start-up

Writing CTRL with start set runs the sequence. The controller leaves idle on the next falling edge, enables the
bias and waits 64 cycles, then resets and pauses the ring for 8. Each count of a search then waits 8 cycles for
the ring to settle and counts DIV edges over a window of 64 or 256 REF cycles. A count below the window length
means that the ring runs slower than N x REF.

The band search is a binary search at trim 0 for the highest band whose count is below the target. It starts at
band 8. The first three counts use 64-cycle windows (1.6% resolution), and the last uses 256 cycles (0.4%), on
the band above the coarse choice. On that last count a band qualifies only if it counts 253 or fewer, so that the
lock code sits at least 16 trim codes above the low rail. When the coarse band counted exactly 63 of 64 it may sit
at the target itself, so the last count is made on it instead, and if it then fails the band below is taken.
A coarse count of exactly 64 leaves its band within 1.6% of the target either side: that band is counted again
over 256 cycles and the recount ends the search (the band if it qualifies, else the band below; bands are 6.6
to 7.6% apart, so no other band can be nearer). The search takes 3 x (8 + 64) + (8 + 256) = 480 cycles, or at
most 2 x 72 + 64 + 264 = 472 with a recount.

The trim search is a successive approximation of trim bits 7 to 5 in the chosen band, starting at 128. Bits 7
and 6 use 64-cycle counts, and bit 5 a 256-cycle count, because a 64-cycle count cannot resolve bit 5's 32
codes (one LSB is about 0.04% of frequency). The trim then takes the middle of its 32 codes (bits 4 to 0 = 16),
and the search takes 2 x 72 + 264 = 408 cycles. Only when bits 7 to 5 land in the top or bottom 32 codes is bit
4 decided on a 256-cycle count too, the trim taking the middle of the last 16 codes (672 cycles), for the rail
decisions below; in the bottom bin the trial at 16 codes keeps its bit unless its count is surely fast (257 or
more). Bits 7 and 6 are decided on 64-cycle counts, which resolve 1.6% (about 40 codes), so the trim can start
up to about 56 codes below its lock code, and tracking pulls in the rest.

When the trim search ends in the top 16 codes, the band steps up once and the trim is searched again, and in the
bottom 16 the band steps down once. At band 15 near the top, or band 0 near the bottom, one more 256-cycle count
is made at the rail. If the ring is then still surely slow at band 15 and trim 255 (254 or fewer), or surely fast
at band 0 and trim 0 (257 or more), the target is outside every band and the controller fails.

The sequence then turns injection on for 4 cycles, pulses SYNC for 2, waits 2 and enters tracking. The divider
reloads on the ring edge after the injected one, so its count is aligned with the injection. Without a band step,
tracking starts 1 + 64 + 8 + 480 + 408 + 8 = 969 cycles (3.88 us) after the CTRL write, or 1233 (4.93 us) when
the trim lands near a rail, and lock cannot be declared sooner than 64 cycles later: about 1040 to 1300 cycles
(4.1 to 5.2 us; the model's lock_us over N = 10 to 18 and every divider start state, on the recorded tt fit and
a blocks-bench ff_cold fit, in a scratch run of the same routine). A second trim search adds up to 672 cycles
(2.69 us), which would take the lock time past the specification's 6 us; the band recount above is there so
that a band within a count of the target is not taken one too low, which is what made the second search at
ff_cold with N = 18 (7.98 us before the recount).

## Tracking

The ring's starve lines pass through a low-pass near 0.66 MHz (0.5 MHz at the slow corners) in sl_fsdac, which
keeps the bias and DAC chain's noise out of the ring: injection corrects the ring's phase but not its frequency,
so any frequency noise below the pole would pass as jitter. The filter's bypass is closed through the searches and
pull-in, so that each search step reaches the ring at once, and sl_ctrl raises FILT once lock is declared. The
capacitors then engage along a 32 us ramp and the bypass opens last, about 30 us after FILT rises, so that their
stale charge bleeds away through the bypassed line. The random-jitter figures hold once the filter is in.

The tracking filter is bang-bang and runs in tracking while CTRL.track is set. An early decision steps the trim
down and a late one steps it up, and the trim holds at its rails. It has three modes:

| mode | when | step |
|---|---|---|
| pull-in | from the start of tracking to the first reversal | one LSB every 2 cycles in the direction of the decisions; one LSB back at the first reversal |
| settling | from the first reversal to lock | one LSB after four net decisions of one sign |
| filtered | from lock | 128 cycles after each step for the filter's ramp, then a window of 64 decisions that steps one LSB only when 52 or more fall one way; after two steps the same way, a step can follow in 80 cycles |

With the filter in, a step takes at least 80 cycles, two of the filter's time constants. The design and its runs
on the model are in doc/sl_ctrl.md.

While the loop is acquiring (tracking and not yet locked), every 16 equal decisions pulse SYNC again for 2
cycles. A pull-in from 10 to 20 codes off can slip the ring by whole periods before injection holds it, and a
divider left a period off would keep the decisions one-sided.

Tracking moves the trim alone, which spans about one band step, so a die whose temperature moves further after
lock than the trim can follow loses lock at a trim rail. The relock from the held codes then fails, and with
CTRL.auto_relock set a full search follows with CKOUT held; with it clear the controller fails.

With CTRL.track clear, tracking is manual mode: the trim moves only when you write TRIM, and the lock and
loss-of-lock detectors still run.

## Lock and loss of lock

Lock is declared when each of 4 consecutive windows of 8 cycles holds both decisions and the DIV count over 64
cycles is within 1 of 64. The count catches a ring that injection holds at N - 1 or N + 1 times REF, where the
decisions still alternate. The windows and the count start when tracking starts.

Once locked, the controller declares a loss of lock on any of these:

- a 64-cycle DIV count outside 63 to 65,
- with the filter in, the phase window: a fourth tracking step asked the same way as the three before it (the
  decisions stayed on one side across three codes, more than about 6.6 ps of phase),
- with the filter out, LOCKCFG equal decisions in a row (32 after reset),
- decisions pushing past a trim rail for LOCKCFG cycles (with CTRL.track set),
- REF missing, once REF returns.

A loss of lock, or of REF while tracking, clears locked, sets lol and raises RETAIN, then relocks from the held
codes (injection settle, SYNC, acquisition) whatever CTRL.auto_relock is; lol and RETAIN stay high until lock is
declared again. With the tt fit a 20-cycle REF stop relocks 79 cycles after REF returns, from every divider start
state, with auto_relock set and clear (logic bench). A slip of DIV by a ring period is flagged by the phase window
only, 144 to 528 cycles after it, not within the 32 that the review of the corners asks (signoff/pending,
lol_slip).

After each search, until lock, the acquisition fails (with CTRL.track set) when the decisions push past a trim
rail for LOCKCFG cycles, when 511 tracking cycles pass without lock, or when REF goes missing. Without auto
relock a failed acquisition sets fail.

## Automatic relock

| CTRL.auto_relock | after a loss of lock or of REF | when an acquisition fails |
|---|---|---|
| clear | LOL and RETAIN, then a relock from the held codes | fail |
| set | the same relock from the held codes | a full search from the ring reset, up to two, then fail |

With CTRL.auto_relock set, a failed acquisition resets the ring for 8 cycles and runs both
searches again (the bias wait is not repeated), about 900 to 1170 cycles to tracking. Two such tries are made. A third
failed acquisition in a row, counting the first after start-up, sets fail. Each lock resets the count of tries.

## Fail

The controller fails when the target lies outside every band (the rail counts above), or when an acquisition
fails and no try is left. In fail, injection is off, RETAIN is high, STATUS.fail and the fail pin are set, and
the bias and the free-running ring stay on. The controller stays there until you clear CTRL.start, which turns
the bias off, or write a legal N or a band, which reruns the sequence.

## REF missing

A REF stop longer than 8 DIV edges is flagged from the DIV domain at once: INJ_EN falls, RETAIN rises, locked
falls, lol rises if the loop was locked, and STATUS.ref_lost reads 1. The REF-domain logic is frozen while REF is
stopped. When REF returns, that domain sees the flag, acknowledges it, which re-arms the watchdog, and acts on it.
In tracking it counts as a loss of lock when locked, or as a failed acquisition while acquiring. In a search,
injection settle or SYNC, the sequence restarts from the ring reset. A shorter stop is caught by the next
64-cycle count.

## Pause and resume

Setting CTRL.pause while tracking drops INJ_EN for one cycle and then raises PAUSE, which stops the ring in its
glitch-free pause latch and holds the divider in reset. The bias and both DACs stay on, and the codes, the lock
flag and the tracking filter are held. STATUS.locked stays set while paused, though CKOUT is held. A pause
written during a search waits for tracking.

Clearing CTRL.pause lowers PAUSE, waits 2 cycles with injection off, turns injection on for 4, pulses SYNC for 2,
waits 2 and resumes tracking from the held codes, still locked, in the settling mode with the starve-line filter
bypassed, 11 cycles after the write. RETAIN stays high, and FILT low, until the first reversal of the decisions,
which shows that injection has pulled in the ring's restart phase, or 63 cycles of tracking; then the filter goes
in. The stretch row's relock figure (cycles from the write until RETAIN stays low and the lock test holds for 16
cycles, worst over N = 10, 16 and 18 and the ring's restart phases) is in the five-corner table; it misses the 12
cycles of the stretch row, and the fixed sequence alone takes 11 of them.

## Start from held codes

With CTRL.resume set, start skips both searches: bias wait, ring reset, then injection, SYNC and tracking with
the codes in BAND and TRIM, 81 cycles in all. Because those codes are taken as lock codes, RETAIN is released as
soon as tracking starts, before the lock detector has confirmed lock. If the codes are off, CKOUT runs while
tracking pulls the trim in, and if it cannot, until the acquisition fails (at most 511 cycles) and RETAIN rises
again. To use this path, read BAND and TRIM while locked, write them back while idle, then write CTRL with
start, track and resume.

## RETAIN

RETAIN is high, and CKOUT low, whenever any of these holds:

- the state is not tracking, or it is tracking but neither locked nor started from held codes,
- lol is set, or REF is missing,
- CTRL.retain is set,
- a TRIM write was taken within the last 8 cycles,
- after a resume from a pause, until the first reversal of the decisions,
- CTRL.retain_track is set and the trim steps (for that cycle).

A one-LSB tracking step under lock (at most 0.04% in frequency, while injection holds the phase) does not
raise RETAIN by default.

## Integration notes

### At power-up

1. Hold rst_n low while VDD comes up and REF starts. With rst_n low the controller is idle: bias off, ring
   stopped, RETAIN high, N = 16, band 0, trim 128.
2. Release rst_n on REF's falling edge.
3. Write NSEL with N, and LOCKCFG if 32 does not suit you.
4. Write CTRL = 0x0051 (start, track, auto_relock). Keep CTRL.auto_relock set whenever you write CTRL, so that
   a temperature drift past the trim's span ends in a relock rather than in fail (Tracking).
5. Poll STATUS until it reads state 7 with locked set, about 1040 to 1300 REF cycles (4.1 to 5.2 us), or up to 672
   cycles more when the band steps. If fail is set, the target is outside every band or every try failed. Clear CTRL.start
   before you try again.

Treat CKOUT as valid only once STATUS shows lock. RETAIN cannot be read back.

### Changing N

Write NSEL with the new N while running. The controller clears locked and lol, raises RETAIN, turns injection
off, resets the ring and runs both searches again, which takes about 900 to 1170 cycles to tracking plus the lock
detection. A refused value sets bad_n and leaves the loop running at the old N. When you have the band and trim
of an earlier lock at the new N, you can instead clear CTRL.start, write NSEL, BAND and TRIM, and start with
CTRL.resume set (81 cycles, with the caveat above).

### What RETAIN guarantees

RETAIN holds CKOUT low, with no pulse shorter than 40% of a period as it rises or falls (0 runt pulses in the
glitch bench), while the ring and divider keep running. Through a search, and after a loss of lock, every code
moves while RETAIN is already high. A TRIM, BAND or NSEL write and a retain_track step raise RETAIN on the same
REF falling edge at which they move the code. sl_retain takes RETAIN in through two flops on CKIN, so a rise
holds CKOUT from the first or second CKIN rising edge after it, and a release passes CKOUT from the second or
third. One or two CKOUT cycles after such a write are therefore not held. One-LSB tracking steps under lock are
not held unless CTRL.retain_track is set. After a ring reset with RETAIN high, one whole CKIN pulse can pass to
CKOUT (open in signoff/pending as sl_retain_start_pulse).

### Outputs while unlocked

CKOUT stays low, apart from the single pulse above. Through the searches the ring and divider run with injection
off, and in fail the bias and ring stay on, so clear CTRL.start to turn them off. After a loss of lock, with auto
relock set or clear, CKOUT is held while the loop relocks from the held codes, until lock is declared again. While paused,
STATUS.locked stays set and CKOUT is held.

### What is not covered

- The design is pre-layout. Every figure is from schematic netlists with 0.15 fF on every local net, or from the
  loop model on fits made from them. ASAP7 has no drawn analog layout here, so nothing is extracted.
- The wire-load study, every row at 0.30 fF a net and the table of how each margin moves when the wire loads
  double, is pending: `make wires` and its table generator are built, but the whole run has not been made.
- sl_ctrl has not been through the logic flow, so it has no timing, area or power yet.
- The loop bench's deterministic jitter, static phase error and duty come from cycles 11 to 13 and 19 to 21 of a
  22-cycle run started at the tuned trim, before tracking has walked the trim to the sampler's balance
  (signoff/pending, loop_settled_run).
- Some rows miss: the model's step comparison (settling and peak), the alignment's pull and path skew at the
  worst of N = 10, 16 and 18 (worst at N = 10), and the relock stretch row. signoff/pending lists each with its reason and best figure.
- The injection's hold range on its early side (the ring fast) is under the 24 ps a REF period (0.6%) that the
  design review asks for at ff_cold and ff_hot (signoff/pending, hold_range; doc/hold_range.md records `make
  hold`); a frequency error beyond it, before tracking corrects it, can slip the lock there.
- The supply sensitivity with the filter in is outside the design review's window at ss_hot and ff_cold
  (signoff/pending, supply_s_window); the supply-jitter row is met at every corner.
- A slip of the divider ahead of REF is flagged LOL within 6 REF cycles; a slip behind only after 144 to 336
  cycles, by the phase window (signoff/pending, lol_slip). In the loop model a +-20 mV supply step in lock keeps
  the ring in the injection, but the phase window then raises a false LOL 344 to 536 cycles later and the loop
  relocks from the held codes with RETAIN high (supply_step_false_lol).
- Every net of every cell has a path to a rail in reset, with EN low and when paused; the benches solve their
  operating points with no hold and no shunt.
  buffer_mm runs each seed's ring on its own chain's operating point with sl_fsdac mismatched; the glitch bench
  still biases the ring from an ideal current's sweep (mismatch_real_chain), and the range at the passives'
  crossings is not met (crossing_ss_passives).
- The REF input has been driven only by the benches' clean clock. REF jitter, a REF duty cycle other than 50%
  and loads on CKOUT other than 20 fF have not been run.

## Figures at five corners

The table of every specification row at tt, ss_cold, ss_hot, ff_cold and ff_hot is doc/corners.md. `make
corner-table` generates it with doc/gen/corner_table.cpp from the values of the last whole sign-off run
(build/signoff/sealock/spec/values.csv, left by `make test` or `signoff run signoff/sealock.toml`), and its
header names that run by command, commit and date. A value outside its limit is marked "miss", and a row with
no value at a corner reads "no value". Every row missing or missed there is listed in signoff/pending with its
reason and best figure. The same target copies the table here and into the README.

<!-- corners begin: generated by make corner-table from the sign-off run's values.csv; do not edit -->
<!-- Generated by doc/gen/corner_table.cpp; do not edit. Run: signoff run signoff/sealock.toml in .ci/run on a clean clone of commit 61c9732, 2026-12-24 (SIGNOFF OPEN, faults 3 of 3 caught, ci_cpu_min 283.1 on an 8-core 2.0 GHz machine, one other simulation beside it for its first 2 of 48 minutes) -->

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| range_low | at most 2.5 | GHz | 1.963 | 1.759 | 1.99 | 1.987 | 2.27 |
| range_high | at least 4.5 | GHz | 6.038 | 5.446 | 6.096 | 6.011 | 6.836 |
| band_overlap | at least 1 | % | 1.812 | 2.218 | 2.05 | 1.264 | 1.257 |
| random_jitter | at most 4 | ps | not held | 2.861 | 2.972 | not held | not held |
| random_jitter_stretch (stretch) | at most 3 | ps | not held | 2.861 | 2.972 | not held | not held |
| supply_jitter | at most 50 | ps | 1.674 | 9.761 | 19.1 | 17.65 | 12.19 |
| lock_time | at most 6 | us | 5.192 | 4.392 | 5.192 | 5.192 | 5.192 |
| relock (stretch) | at most 12 | cycles | 17 miss | 17 miss | 17 miss | 17 miss | 17 miss |
| glitch_free | at most 0 |  | 0 | 0 | 0 | 0 | 0 |
| analog_area (stretch) | none | um2 | 1.897e+04 | 1.897e+04 | 1.897e+04 | 1.897e+04 | 1.897e+04 |
| loop_lock | at least 1 |  | 1 | 1 | 1 | 1 | 1 |
| loop_lock_typical | at least 1 |  | 1 | not held | not held | not held | not held |
| deterministic_jitter | at most 6 | ps | 2.444 | 2.799 | 2.218 | 2.154 | 2.157 |
| static_phase_error | at most 15 | ps | 0.5579 | 0.2283 | 0.2094 | 0.3557 | 0.4036 |
| duty_cycle | 46 to 54 | % | 51.2 | 51.3 | 50.49 | 51.63 | 51.1 |
| power | at most 6 | mW | 0.3728 | not held | not held | not held | not held |
| step_settling | at most 20 | % | 21.5 miss | 29.73 miss | 101.9 miss | 107 miss | 140.1 miss |
| step_peak | at most 20 | % | 18.03 | 21.44 miss | 17.77 | 24.13 miss | 15.55 |
| sampler_offset | at most 15 | ps | 2.185 | 2.922 | 1.932 | 1.792 | 1.366 |
| duty_mismatch | 45 to 55 | % | 49.4 to 53.06 | 49.21 to 53.57 | 48.98 to 51.87 | 49.57 to 53.89 | 49.59 to 52.55 |
| logic_bench | at most 0 |  | 0 | not held | not held | not held | not held |
| reset_unknowns | at most 0 |  | 0 | not held | not held | not held | not held |
| flow_setup | at least 0 | ns | no value | not held | not held | not held | not held |
| flow_hold | at least 0 | ns | no value | not held | not held | not held | not held |
| flow_routing | at most 0 |  | no value | not held | not held | not held | not held |
| logic_area (stretch) | none | um2 | no value | not held | not held | not held | not held |
| align_pull_every_n | -1.5 to 1.5 | ps | -6.282 miss | -4.504 miss | -6.844 miss | -6.757 miss | -8.012 miss |
| align_path_skew_every_n | -0.8 to 0.8 | ps | -8.715 miss | -6.703 miss | -9.731 miss | -8.758 miss | -11 miss |
<!-- corners end -->

## Crossings

The crossings of the specification's ranges are in doc/crossings.md, made by `make crossings` outside CI: the
blocks, supply and glitch benches at ff_hot with VDD at 0.665 V, at ss_cold and ss_hot with resistors and
capacitors at 0.85 of nominal (the corner holds 1.15), and at ff_cold and ff_hot at 1.15 (the corner holds
0.85). The file names its command and commit and lists every row missed or not measured there.

What that run (commit fd2fd3d) showed, on cells that have changed since (the starve-line filter, the supply
share in the trim DAC, REFB as a copy of DIV's path and the sampler); the crossings have not been run again on
the present cells:

- Fast and hot on the low supply (ff_hot, 0.665 V): every row of the three benches met except the relock
  stretch row (17 cycles); range 2.27 to 6.84 GHz, lock 5.19 us, supply-induced jitter 19.4 ps, no runt.
- Slow transistors with low resistors and capacitors (0.85): the bias current follows 1/R, and the range moves
  up. At ss_hot it starts at 2.62 GHz, above the 2.5 GHz that N = 10 needs, so the controller fails there, and
  the divider misses its count at the 7.7 GHz band edge; at ss_cold it starts at 2.49 GHz and the model's
  relock does not complete within 100 cycles. Supply-induced jitter (23.9, 22.9 ps) and glitches (none) met.
  These are open in signoff/pending (crossing_ss_passives).
- Fast transistors with high resistors and capacitors (1.15): met, thinly at ff_cold, where the range ends at
  4.53 GHz and the band overlap is 1.01% (crossing_ff_passives).

The band plan covers the process corners as the specification pairs them with the passives; it does not yet
cover transistors and passives spreading apart.

## Wire loads

ASAP7 draws no analog layout, so the layout step of this IP is the wire-load study: every local net's estimated
load (cwire) doubled from 0.15 to 0.30 fF and every row run again at every corner by the sign-off's own command.
The table below is doc/wire_loads.md, made by `make wires` outside CI, with each row's margin at both loads.
At 0.30 fF every row holds where it held at 0.15 fF except at ss_hot, where the transistor loop settles a ring
period off and does not lock, the divider at the top band and the alignment at N = 18 fail in the blocks bench (so
its rows have no value there) and one sampler seed's run stops on its time step, and step_peak at ff_hot (28.44%
against 20). `make wires` exits with a failure for those runs; each is in signoff/pending (wire_loads_*).

<!-- wire-loads begin: generated by make wires from doc/wire_loads.md; do not edit -->
<!-- Generated by doc/gen/wire_loads.cpp (make wires) from two runs' values.csv; do not edit. -->

ASAP7 draws no analog layout, so the layout step is this study: every local net carries the wire load cwire, 0.15 fF at every corner of the limits file, and here every row is run again by signoff with every such load at 0.30 fF, judged by the same command on the same rows. Corners: tt, ss_cold, ss_hot, ff_cold, ff_hot.

- At 0.15 fF: signoff run signoff/sealock.toml through .ci/run on a clean clone of c1388bc, 2026-12-23 (there buffer_mm's seeds mismatch sl_ring and sl_retain only; from aaf95c0 on, and in the doubled run, sl_fsdac too)
- At 0.30 fF: make wires at commit aa2ceca, 2026-12-23: signoff sim signoff/sealock.toml BENCH --corner C --at cwire=0.3e-15 for each of loop blocks supply glitch buffer_mm noise sampler_mm logic at each of tt,ss_cold,ss_hot,ff_cold,ff_hot, schematic netlists; blocks at ss_hot and ff_cold run again the same way at commit f9a9e8e, whose chain and alignment decks start their operating points from gmin stepping

Margin is a share of the limit. A row with a maximum only: (max - figure) / |max|. A row with a minimum only: (figure - min) / |min|. A row with both: the distance to the nearer bound over half the window, min(figure - min, max - figure) / ((max - min) / 2), so 100% is the window's centre and 0 either bound. Where the limit is 0 no share exists: the margin is the distance itself, max - figure or figure - min, in the row's unit, marked (absolute). A negative margin is a miss, and the figure is marked "miss". A row with samples (mismatch seeds) prints the span of its figures and the margin of its worst sample. A row with no limit prints "no limit"; a stretch row is printed but gates nothing. This table compares each figure with its limit; the verdicts are signoff's, in the runs' logs.

| Row | Corner | Limit | Unit | at 0.15 fF | margin | at 0.30 fF | margin |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 2.5 | GHz | 1.963 | 21.49% | 1.888 | 24.48% |
| range_low | ss_cold | at most 2.5 | GHz | 1.759 | 29.66% | 1.696 | 32.15% |
| range_low | ss_hot | at most 2.5 | GHz | 1.99 | 20.38% | no value | - |
| range_low | ff_cold | at most 2.5 | GHz | 1.987 | 20.51% | 1.922 | 23.11% |
| range_low | ff_hot | at most 2.5 | GHz | 2.27 | 9.194% | 2.188 | 12.46% |
| range_high | tt | at least 4.5 | GHz | 6.038 | 34.17% | 5.853 | 30.07% |
| range_high | ss_cold | at least 4.5 | GHz | 5.446 | 21.01% | 5.278 | 17.29% |
| range_high | ss_hot | at least 4.5 | GHz | 6.096 | 35.46% | no value | - |
| range_high | ff_cold | at least 4.5 | GHz | 6.011 | 33.57% | 5.856 | 30.14% |
| range_high | ff_hot | at least 4.5 | GHz | 6.836 | 51.91% | 6.634 | 47.42% |
| band_overlap | tt | at least 1 | % | 1.812 | 81.19% | 1.825 | 82.47% |
| band_overlap | ss_cold | at least 1 | % | 2.218 | 121.8% | 2.184 | 118.4% |
| band_overlap | ss_hot | at least 1 | % | 2.05 | 105% | no value | - |
| band_overlap | ff_cold | at least 1 | % | 1.264 | 26.43% | 1.273 | 27.27% |
| band_overlap | ff_hot | at least 1 | % | 1.252 | 25.2% | 1.259 | 25.94% |
| random_jitter | ss_cold | at most 4 | ps | 2.87 | 28.24% | 2.807 | 29.83% |
| random_jitter | ss_hot | at most 4 | ps | 2.974 | 25.64% | 2.898 | 27.55% |
| random_jitter_stretch (stretch) | ss_cold | at most 3 | ps | 2.87 | 4.32% | 2.807 | 6.444% |
| random_jitter_stretch (stretch) | ss_hot | at most 3 | ps | 2.974 | 0.8563% | 2.898 | 3.399% |
| supply_jitter | tt | at most 50 | ps | 1.643 | 96.71% | 3.854 | 92.29% |
| supply_jitter | ss_cold | at most 50 | ps | 9.769 | 80.46% | 8.358 | 83.28% |
| supply_jitter | ss_hot | at most 50 | ps | 19.17 | 61.67% | 19.29 | 61.42% |
| supply_jitter | ff_cold | at most 50 | ps | 17.65 | 64.7% | 15.47 | 69.05% |
| supply_jitter | ff_hot | at most 50 | ps | 12.18 | 75.63% | 13.83 | 72.34% |
| lock_time | tt | at most 6 | us | 5.192 | 13.47% | 4.424 | 26.27% |
| lock_time | ss_cold | at most 6 | us | 4.392 | 26.8% | 5.192 | 13.47% |
| lock_time | ss_hot | at most 6 | us | 5.192 | 13.47% | no value | - |
| lock_time | ff_cold | at most 6 | us | 5.192 | 13.47% | 4.456 | 25.73% |
| lock_time | ff_hot | at most 6 | us | 5.192 | 13.47% | 4.872 | 18.8% |
| relock (stretch) | tt | at most 12 | cycles | 17 miss | -41.67% | 17 miss | -41.67% |
| relock (stretch) | ss_cold | at most 12 | cycles | 17 miss | -41.67% | 17 miss | -41.67% |
| relock (stretch) | ss_hot | at most 12 | cycles | 17 miss | -41.67% | no value | - |
| relock (stretch) | ff_cold | at most 12 | cycles | 17 miss | -41.67% | 17 miss | -41.67% |
| relock (stretch) | ff_hot | at most 12 | cycles | 17 miss | -41.67% | 17 miss | -41.67% |
| glitch_free | tt | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| glitch_free | ss_cold | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| glitch_free | ss_hot | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| glitch_free | ff_cold | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| glitch_free | ff_hot | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| analog_area (stretch) | tt | none | um2 | 1.897e+04 | no limit | 1.897e+04 | no limit |
| analog_area (stretch) | ss_cold | none | um2 | 1.897e+04 | no limit | 1.897e+04 | no limit |
| analog_area (stretch) | ss_hot | none | um2 | 1.897e+04 | no limit | no value | - |
| analog_area (stretch) | ff_cold | none | um2 | 1.897e+04 | no limit | 1.897e+04 | no limit |
| analog_area (stretch) | ff_hot | none | um2 | 1.897e+04 | no limit | 1.897e+04 | no limit |
| loop_lock | tt | at least 1 |  | 1 | 0% | 1 | 0% |
| loop_lock | ss_cold | at least 1 |  | 1 | 0% | 1 | 0% |
| loop_lock | ss_hot | at least 1 |  | 1 | 0% | 0 miss | -100% |
| loop_lock | ff_cold | at least 1 |  | 1 | 0% | 1 | 0% |
| loop_lock | ff_hot | at least 1 |  | 1 | 0% | 1 | 0% |
| loop_lock_typical | tt | at least 1 |  | 1 | 0% | 1 | 0% |
| deterministic_jitter | tt | at most 6 | ps | 2.444 | 59.26% | 2.79 | 53.51% |
| deterministic_jitter | ss_cold | at most 6 | ps | 2.799 | 53.35% | 2.229 | 62.85% |
| deterministic_jitter | ss_hot | at most 6 | ps | 2.218 | 63.03% | no value | - |
| deterministic_jitter | ff_cold | at most 6 | ps | 2.154 | 64.09% | 2.322 | 61.31% |
| deterministic_jitter | ff_hot | at most 6 | ps | 2.157 | 64.05% | 1.525 | 74.59% |
| static_phase_error | tt | at most 15 | ps | 0.5579 | 96.28% | 0.2032 | 98.65% |
| static_phase_error | ss_cold | at most 15 | ps | 0.2283 | 98.48% | 0.8793 | 94.14% |
| static_phase_error | ss_hot | at most 15 | ps | 0.2094 | 98.6% | 255 miss | -1600% |
| static_phase_error | ff_cold | at most 15 | ps | 0.3557 | 97.63% | 0.3172 | 97.89% |
| static_phase_error | ff_hot | at most 15 | ps | 0.4036 | 97.31% | 0.1983 | 98.68% |
| duty_cycle | tt | 46 to 54 | % | 51.2 | 70.09% | 51.22 | 69.6% |
| duty_cycle | ss_cold | 46 to 54 | % | 51.3 | 67.49% | 51.28 | 67.98% |
| duty_cycle | ss_hot | 46 to 54 | % | 50.49 | 87.68% | no value | - |
| duty_cycle | ff_cold | 46 to 54 | % | 51.63 | 59.24% | 51.65 | 58.8% |
| duty_cycle | ff_hot | 46 to 54 | % | 51.1 | 72.49% | 51.09 | 72.79% |
| power | tt | at most 6 | mW | 0.3728 | 93.79% | 0.3872 | 93.55% |
| step_settling | tt | at most 20 | % | 21.5 miss | -7.516% | 27.13 miss | -35.65% |
| step_settling | ss_cold | at most 20 | % | 29.73 miss | -48.67% | 98.83 miss | -394.2% |
| step_settling | ss_hot | at most 20 | % | 101.9 miss | -409.7% | no value | - |
| step_settling | ff_cold | at most 20 | % | 107 miss | -435.1% | 22.68 miss | -13.4% |
| step_settling | ff_hot | at most 20 | % | 140.2 miss | -600.9% | 88.52 miss | -342.6% |
| step_peak | tt | at most 20 | % | 18.03 | 9.872% | 13.12 | 34.39% |
| step_peak | ss_cold | at most 20 | % | 21.44 miss | -7.21% | 23.35 miss | -16.75% |
| step_peak | ss_hot | at most 20 | % | 17.77 | 11.14% | no value | - |
| step_peak | ff_cold | at most 20 | % | 24.13 miss | -20.63% | 22.46 miss | -12.32% |
| step_peak | ff_hot | at most 20 | % | 15.57 | 22.17% | 28.44 miss | -42.2% |
| sampler_offset | tt | at most 15 | ps | 2.176 | 85.5% | 2.535 | 83.1% |
| sampler_offset | ss_cold | at most 15 | ps | 2.891 | 80.73% | 3.508 | 76.61% |
| sampler_offset | ss_hot | at most 15 | ps | 1.95 | 87% | no value | - |
| sampler_offset | ff_cold | at most 15 | ps | 1.775 | 88.17% | 2.083 | 86.11% |
| sampler_offset | ff_hot | at most 15 | ps | 1.361 | 90.92% | 1.651 | 88.99% |
| duty_mismatch | tt | 45 to 55 | % | 49.66 to 52.3 | 53.95% | 49.36 to 53.06 | 38.89% |
| duty_mismatch | ss_cold | 45 to 55 | % | 49.52 to 52.75 | 45.09% | 49.17 to 53.61 | 27.86% |
| duty_mismatch | ss_hot | 45 to 55 | % | 49.29 to 51.44 | 71.27% | 48.94 to 51.92 | 61.59% |
| duty_mismatch | ff_cold | 45 to 55 | % | 49.76 to 52.92 | 41.69% | 49.54 to 53.9 | 22.02% |
| duty_mismatch | ff_hot | 45 to 55 | % | 49.8 to 51.93 | 61.31% | 49.52 to 52.53 | 49.49% |
| logic_bench | tt | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| reset_unknowns | tt | at most 0 |  | 0 | 0 (absolute) | 0 | 0 (absolute) |
| align_pull_every_n | tt | -1.5 to 1.5 | ps | -6.282 miss | -318.8% | -6.324 miss | -321.6% |
| align_pull_every_n | ss_cold | -1.5 to 1.5 | ps | -4.54 miss | -202.6% | -4.3 miss | -186.7% |
| align_pull_every_n | ss_hot | -1.5 to 1.5 | ps | -6.844 miss | -356.3% | no value | - |
| align_pull_every_n | ff_cold | -1.5 to 1.5 | ps | -6.748 miss | -349.9% | -6.897 miss | -359.8% |
| align_pull_every_n | ff_hot | -1.5 to 1.5 | ps | -7.971 miss | -431.4% | -7.885 miss | -425.7% |
| align_path_skew_every_n | tt | -0.8 to 0.8 | ps | -8.672 miss | -984% | -9.064 miss | -1033% |
| align_path_skew_every_n | ss_cold | -0.8 to 0.8 | ps | -6.738 miss | -742.2% | -6.744 miss | -743% |
| align_path_skew_every_n | ss_hot | -0.8 to 0.8 | ps | -9.765 miss | -1121% | no value | - |
| align_path_skew_every_n | ff_cold | -0.8 to 0.8 | ps | -8.748 miss | -993.5% | -9.175 miss | -1047% |
| align_path_skew_every_n | ff_hot | -0.8 to 0.8 | ps | -10.91 miss | -1264% | -11.21 miss | -1301% |

### Rows that hold at 0.15 fF and fail at 0.30 fF

- loop_lock at ss_hot: 1 at 0.15 fF, 0 miss at 0.30 fF (limit at least 1)
- static_phase_error at ss_hot: 0.2094 at 0.15 fF, 255 miss at 0.30 fF (limit at most 15 ps)
- step_peak at ff_hot: 15.57 at 0.15 fF, 28.44 miss at 0.30 fF (limit at most 20 %)

### Rows that fail at both loads

- relock at tt: 17 miss at 0.15 fF, 17 miss at 0.30 fF (limit at most 12 cycles)
- relock at ss_cold: 17 miss at 0.15 fF, 17 miss at 0.30 fF (limit at most 12 cycles)
- relock at ff_cold: 17 miss at 0.15 fF, 17 miss at 0.30 fF (limit at most 12 cycles)
- relock at ff_hot: 17 miss at 0.15 fF, 17 miss at 0.30 fF (limit at most 12 cycles)
- step_settling at tt: 21.5 miss at 0.15 fF, 27.13 miss at 0.30 fF (limit at most 20 %)
- step_settling at ss_cold: 29.73 miss at 0.15 fF, 98.83 miss at 0.30 fF (limit at most 20 %)
- step_settling at ff_cold: 107 miss at 0.15 fF, 22.68 miss at 0.30 fF (limit at most 20 %)
- step_settling at ff_hot: 140.2 miss at 0.15 fF, 88.52 miss at 0.30 fF (limit at most 20 %)
- step_peak at ss_cold: 21.44 miss at 0.15 fF, 23.35 miss at 0.30 fF (limit at most 20 %)
- step_peak at ff_cold: 24.13 miss at 0.15 fF, 22.46 miss at 0.30 fF (limit at most 20 %)
- align_pull_every_n at tt: -6.282 miss at 0.15 fF, -6.324 miss at 0.30 fF (limit -1.5 to 1.5 ps)
- align_pull_every_n at ss_cold: -4.54 miss at 0.15 fF, -4.3 miss at 0.30 fF (limit -1.5 to 1.5 ps)
- align_pull_every_n at ff_cold: -6.748 miss at 0.15 fF, -6.897 miss at 0.30 fF (limit -1.5 to 1.5 ps)
- align_pull_every_n at ff_hot: -7.971 miss at 0.15 fF, -7.885 miss at 0.30 fF (limit -1.5 to 1.5 ps)
- align_path_skew_every_n at tt: -8.672 miss at 0.15 fF, -9.064 miss at 0.30 fF (limit -0.8 to 0.8 ps)
- align_path_skew_every_n at ss_cold: -6.738 miss at 0.15 fF, -6.744 miss at 0.30 fF (limit -0.8 to 0.8 ps)
- align_path_skew_every_n at ff_cold: -8.748 miss at 0.15 fF, -9.175 miss at 0.30 fF (limit -0.8 to 0.8 ps)
- align_path_skew_every_n at ff_hot: -10.91 miss at 0.15 fF, -11.21 miss at 0.30 fF (limit -0.8 to 0.8 ps)

### Rows that fail at 0.15 fF and hold at 0.30 fF

- none

### Rows with no value at 0.30 fF

A run that gives no value fails; each is listed with signoff's reason, and whether the row holds there is not known.

- range_low at ss_hot: 1.99 at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- range_high at ss_hot: 6.096 at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- band_overlap at ss_hot: 2.05 at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- lock_time at ss_hot: 5.192 at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- relock at ss_hot: 17 miss at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- analog_area at ss_hot: 1.897e+04 at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- deterministic_jitter at ss_hot: 2.218 at 0.15 fF, no value at 0.30 fF: no line 'dj_pp_ps = number' was printed
- duty_cycle at ss_hot: 50.49 at 0.15 fF, no value at 0.30 fF: no line 'duty_pct = number' was printed
- step_settling at ss_hot: 101.9 miss at 0.15 fF, no value at 0.30 fF: no line 'settle_err_pct = number' was printed
- step_peak at ss_hot: 17.77 at 0.15 fF, no value at 0.30 fF: no line 'peak_err_pct = number' was printed
- sampler_offset at ss_hot: 1.95 at 0.15 fF, no value at 0.30 fF: the command of bench sampler_mm exited with 1: sealock-bench failed: ngspice failed on run sampler_s26 (see its log)
- align_pull_every_n at ss_hot: -6.844 miss at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model
- align_path_skew_every_n at ss_hot: -9.765 miss at 0.15 fF, no value at 0.30 fF: the command of bench blocks exited with 1: sealock-bench failed: blocks parts failed: divider alignment model

### Rows that neither run measured

- flow_setup (flow.setup_slack_ns)
- flow_hold (flow.hold_slack_ns)
- flow_routing (flow.route_violations)
- logic_area (flow.logic_area_um2)
<!-- wire-loads end -->

## Design figures

The table above holds only figures that the sign-off judged. The benches print many more at each corner (the
injector's beta and hold range, the sampler's balance, the path skew at N = 10, 16 and 18, the chain's supply
sensitivity at DC, 1 MHz and 20 MHz, the noise shares and the figure of merit, the trim kick, the model's long
run), in each run's build/signoff/sealock/spec/BENCH/CORNER/command.log. They are design data: doc/design_review.rst
quotes them with the run that made them, and this datasheet does not.

## Plots

| plot | what it shows | generator |
|---|---|---|
| doc/plots/tuning.png | frequency against band at trims 0, 128 and 255, ring and band DAC with the ideal ITRIM (blk_ring_tune, tt, schematic) | `make plots` (sealock-bench tuning, doc/plots/tuning.gp) |
| doc/plots/lock.png | the loop's phase at the sampler and its trim code through a +20 ps REF step (tt, schematic) | `make plots` (doc/plots/lock.gp, from the last `make loop` at tt) |
| doc/plots/model_pullin.png | the tracking filter's pull-in from 8 and 16 codes off on the loop model (tt fit of tests/cases/fit_tt.txt, model) | `make model-plots` (doc/plots/model_pullin.gp) |
| doc/plots/noise.png | phase noise by source and the ring's impulse sensitivity at ss_cold (estimate) | `make plot-noise` (doc/plots/noise.gp) |
| doc/plots/mismatch.png | the sampler's offset and CKOUT's duty, seed by seed, at tt (schematic) | `make plots-mismatch` (doc/plots/mismatch.gp) |

The committed lock.png is drawn by doc/plots/lock.gp from the tt loop trace of the CI run named in doc/corners.md
(`gnuplot -e "trace='.../loop/tt/loop/trace.txt'" doc/plots/lock.gp`): the injection takes the 20 ps step out
within three cycles and the trim steps three codes down and back. The committed noise.png is from an earlier
noise-bench run at ss_cold, before the band DAC's pass gates changed, and has not been redrawn (`make
plot-noise` now runs there). mismatch.png is not committed; `make plots-mismatch` draws it.
