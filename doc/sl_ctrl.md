# sl_ctrl, the loop controller

sl_ctrl starts the loop, finds the band and trim for N x REF, turns injection on, aligns the divider and
then tracks the ring's frequency with the sampler's early/late decisions. It also detects lock and its loss,
relocks, pauses and resumes the ring, and holds the output through RETAIN whenever a code moves. It is one
SystemVerilog module (rtl/sl_ctrl.sv) clocked on REF's falling edge, so its codes change half a period away
from sampling and injection. EARLY is captured on the same edge.

DIV has REF's rate but not its phase during the searches. It is counted in its own clock domain by a 10-bit
Gray counter, which two flops bring into the REF domain. A 3-bit Gray count of REF edges goes the other way
into the DIV domain, where a watchdog clocked by DIV sets ref_lost after 8 DIV edges without a REF edge.

## Ports

| port | dir | function |
|---|---|---|
| clk | in | REF; everything else in the REF domain acts on its falling edge |
| rst_n | in | asynchronous reset, active low |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in/out | register port, written on clk's falling edge; reg_rdata is combinational |
| early | in | sampler output, 1 when DIV rose before the strobe |
| div | in | the divided ring clock |
| bias_en, ring_rst, pause, inj_en, div_sync | out | sl_bias enable, ring reset, ring pause (also the divider's reset), injection enable, divider SYNC |
| filt | out | starve-line filter in: high opens the filter's bypass switch. High only while tracking in lock with REF present |
| retain | out | holds CKOUT low |
| band_therm[14:0], trim[7:0], nsel[4:0] | out | band DAC (thermometer), trim DAC and divider modulus |
| locked, lol, fail | out | status flags, also in STATUS |

## Start-up

Writing CTRL with start set runs the sequence below. Each state's number is the one STATUS reads back.

| state | name | cycles | what happens |
|---|---|---|---|
| 0 | idle | | bias off, RETAIN high |
| 1 | bias wait | 64 | bias enabled; the ring is neither reset nor paused |
| 2 | ring reset | 8 | ring_rst and pause high |
| 3 | band search | 480 | trim at 0, four counts (below); with a recount, 3 or 4 counts and about the same time |
| 11 | trim search | 408 or 672 | three counts, four when the trim lands in the 32 codes at a rail; then a second search one band over when it ends near a rail |
| 4 | injection settle | 4 | inj_en high, the ring pulled onto REF |
| 5 | SYNC | 2 | div_sync high, the divider reloads on the ring edge after the injected one |
| 6 | SYNC wait | 2 | |
| 7 | track | | the tracking filter steps the trim; the detectors run |
| 8 | pause | 1 | injection off before the ring stops |
| 9 | paused | | pause high, the ring stopped and the codes held |
| 10 | restart | 2 | pause low, injection still off |
| 12 | fail | | injection off, RETAIN high, fail set; the bias and the free-running ring stay on |

With CTRL.resume set, start skips both searches and goes from the ring reset to injection with the codes
held in BAND and TRIM. RETAIN is then released as tracking starts, because those codes are lock codes. The
transistor loop bench starts sl_ctrl this way (benches/cosim/sl_ctrl_cosim.v).

From start to lock the sequence takes about 1040 REF cycles, and about 1300 when the trim lands near a rail.
On the model, with the recorded typical-corner fit (tests/cases/fit_tt.txt) and a blocks-bench fit at
ff_cold, lock takes 4.1 to 5.2 us over N = 10 to 18 and every divider start state (a scratch run of
model_lock_us on both fits, the same routine that prints the blocks bench's lock_us); before the recount and
the 32-code trim stop it took up to 5.45 us at tt and 7.98 us at ff_cold, where a band taken one too low
ended its trim search at the top rail and searched again.

Every count waits 8 cycles for the ring to settle, then counts DIV edges over a window of 64 or 256 REF
cycles. A count below the window length means that the ring runs slower than N x REF.

The band search is a binary search at trim 0 for the highest band whose count is below the target. The first
three steps use 64-cycle windows (1.6% resolution). The last uses a 256-cycle window (0.4%), and a band must
count 3 below 256 to qualify, so that the target sits at least 16 trim codes above the low rail. When the
coarse band counted exactly 63 of 64, it may sit at the target itself, and the last count is made on it
instead of on the band above. In that case a band that fails the last count gives way to the one below.

A coarse count of exactly 64 leaves the band within 1.6% of the target on either side. That band is counted
again over 256 cycles, and the recount ends the search: the band is kept if it qualifies, and otherwise the
band below is taken. Bands are 6.6 to 7.6% apart, so with one band within 1.6% of the target the band below
is at least 4.7% slow and the band above at least 4.9% fast. Before the recount such a band was taken as fast,
and at ff_cold with N = 18 (band 12 1.3% below 4.5 GHz) the search settled one band low, its trim search ended
at the top rail and a second one followed: 7.98 us.

The trim search is a successive approximation of bits 7 to 5. Bits 7 and 6 use 64-cycle counts and bit 5 a
256-cycle count, because a 64-cycle count cannot resolve bit 5's 32 codes. The trim then takes the middle
of its 32 codes, and the pull-in covers the rest where bit 4's count would take 264. Only when bits 7 to 5
land in the top or bottom 32 codes is bit 4 decided on a 256-cycle count too, and the trim takes the middle of
the last 16 codes, for the rail decisions below. In the bottom bin the trial at 16 codes keeps its bit unless
its count is surely fast (257 or more), since a count equal to the window leaves the target anywhere within
about 16 codes. Bits 7 and 6 are decided on 64-cycle counts, which resolve 1.6% (about 40 codes), so the trim
can start up to about 56 codes below its lock code, and tracking pulls in the rest.

When the search ends in the top or bottom 16 codes, the band steps toward that rail once and the trim is
searched again. One case skips that second search. When the band search refused the band above only for the
rail margin (its 256-cycle count at trim 0 was 254 or 255, so the target lies 0 to 31 codes above that band's
trim 0) and the trim search in the band below then ends in its top 16 codes, the bands overlap too narrowly
for 16 codes on both sides of the target. The band steps up and the trim starts at 16, and pull-in covers
the rest (up to about 28 codes). Before this rule the second search cost 408 to 672 cycles. At ff_hot and
N = 12, one divider start state then needed 7.88 us to lock (blocks bench, CI run on a clean clone of 115fcd6). The
logic cases narrow_* rebuild that on the tt fit with each band's trim span at 0.8, which gives overlaps of
about 1%. From every divider start state their latest lock was 7.88 us before the rule (at 9d96980) and is
5.20 us with it (at c75be0a), both from `benches/sealock-bench logic`. At ff_hot the blocks bench gives lock_us
5.192 us with the rule, worst at N = 12 (`signoff sim signoff/sealock.toml blocks --corner ff_hot` at dece454,
whose RTL is c75be0a's; the other corners were not run again). The locked trim can still sit within 16
codes of a rail where the overlap is narrower than 32 codes: the rule saves time, and no band plan
gives both margins there. At band 15 near the top, or band 0 near the bottom, one more 256-cycle count at the rail
decides. If the ring is still surely slow at band 15 and trim 255 (count 254 or less), or surely fast at
band 0 and trim 0 (257 or more), the target is outside every band and the controller fails.

## Tracking

The ring's starve lines pass through a low-pass near 1 MHz (tau about 160 ns, 40 REF cycles) whose bypass
switch FILT controls. The bypass is closed through the searches and pull-in, so that their steps reach the
ring at once, and opened when lock is declared. The tracking filter is bang-bang in three modes:

| mode | when | filter | step |
|---|---|---|---|
| pull-in | from the start of tracking to the first reversal | bypassed | one LSB every 2 cycles in the direction of the decisions (early steps the trim down), no faster than the sampled phase answers a step; at the first reversal it backs off one LSB |
| settling | from the first reversal to lock | bypassed | one LSB after four net decisions of one sign |
| filtered | from lock | in | after each step 128 cycles are left for the filter's ramp, then a window of 64 decisions steps one LSB only when 52 or more of them (a margin of 40) fall on one side; a window that does not step is followed at once by the next |
| drifting | after two filtered steps the same way, until a window holds or turns back | in | 32 cycles for the ramp, then 48 decisions, 39 of them on one side: a step in 80 cycles, two time constants |

With the filter in, a step takes at least 192 cycles, 4.8 time constants, and 80 cycles, two time constants,
while the ring drifts: the review of the plan after the corners asks for at most one code per two (Q1). Each step's effect on the sampled phase ramps in with the
filter, and the 128 cycles let it settle before the decisions count, so that a step is not asked again on the
strength of the old code. The margin keeps decision noise from moving the trim: with the phase balanced, a
window steps by chance only when its sum of 64 decisions of one sign is 5 of its standard deviations from
zero. A quiet loop whose balance falls between two codes steps between them once a window; with noise the
trim holds the nearer code.

Designed on the model (model_long_run, `sealock-bench model`): through 100,000 REF cycles with the ring's
phase noise at 0 to 4.1 ps rms at the sampler, on the blocks-bench fits of all five corners and the typed-in
tt fit, at tau 80, 160 and 240 ns, two seeds each, no loss of lock and the trim within two adjacent codes (at
300 ns a quiet loop visits three). A supply ripple that swings the tracked trim over +-9 codes at 5 kHz, or
+-5 codes at 20 kHz (S -0.5, 4.2 and 2.1 mV, the tt fit), is followed without loss of lock; at 20 kHz and +-9 codes, or
50 kHz, the quiet loop's phase window ends the lock (a drift of more than about one code in 250 cycles; at the
specification's low-frequency S of 0.15, +-5 codes at 20 kHz takes a ripple of about 9 mV). The landed design before this one (an accumulator
of four net decisions acting through the filter's pole) falls into a limit cycle of about +-6 codes (Q1).

While the loop is acquiring, every 16 equal decisions pulse SYNC again. A pull-in from 10 to 20 codes off
can slip the ring by whole periods before injection holds it, and the divider would then stay one ring
period off with the decisions one-sided.

On the model's typical-corner fit (tests/cases/fit_tt.txt), a pull-in from 8 or 16 codes off settles
within 21 to 39 cycles without overshoot (`sealock-bench model`).

## Lock, loss of lock and relock

Lock is declared when each of 4 consecutive windows of 8 cycles holds both decisions and the DIV count over
64 cycles is within 1 of 64. The count catches a ring that injection holds at N - 1 or N + 1 times REF,
where the decisions still alternate.

Once locked, loss of lock is declared on any of these:

- a 64-cycle DIV count off by more than 1,
- the phase window: a fourth tracking step asked the same way as the three steps before it, with no window
  between them that held or turned back (filter in),
- LOCKCFG equal decisions in a row (32 after reset), with the filter out only,
- decisions pushing past a rail of the trim for LOCKCFG cycles,
- REF missing (the watchdog).

With the filter in, a run of equal decisions says little: a loop one code from its balance keeps EARLY
one-sided through a whole window, up to about 200 cycles. The logic sees only EARLY's sign and the DIV count,
so the phase window is measured with the trim as its ruler. One code moves the settled phase by about
LSB x T / beta (0.0375% x 4 ns / 0.68, 2.2 ps). A step toward the balance brings the phase through zero
within the filter's ramp, and the next window turns back or holds. A fourth step asked the same way after three
means that the decisions stayed on one side across three codes: the phase is more than about 6.6 ps from
the balance (the lock test's window is 10 ps) and is not coming back, as after a slip that leaves DIV a whole
ring period from REFB, where EARLY stays one-sided for ever and the trim would walk to a rail. It does not
fire falsely in lock. A tracking step needs 52 of 64 decisions of one sign, so noise alone steps a balanced
loop once in about 10^6 windows, and a second step the same way must then go against a phase 2.2 ps past the
balance. A quiet loop between two codes steps back and forth, never twice the same way. A drift of the ring
slower than about one code in 250 cycles is followed in the drifting mode, which catches up and turns back
before the fourth step (see above for the supply). Temperature moves the ring far slower, but is followed
only within the trim's span, about one band step; the datasheet's Tracking section says what follows past it.

### Slips (C9)

A slip leaves DIV a whole ring period (T / N, 222 to 400 ps) from REFB, on either side. In lock DIV sits
within 10 ps of REFB. The review of the corners asks for LOL within 32 REF cycles of a slip (C9).

Slips ahead are caught. A flop clocked by DIV samples REF, and 4 DIV edges in a row ahead of REF's rising edge
end the lock (with the filter in). On transistors REF's pin leads REFB by its insertion, 92 to 115 ps over the
corners (blocks bench, ref_to_refb_ps), so in lock DIV rises that long after REF, and a slip ahead puts it 105
ps or more before REF. The model clocks sl_ctrl at REF's pin, ref_to_refb_ps before REFB (a fit key the
blocks bench writes; the typed-in tt fit has none and clocks at its REF edge, 29.6 ps before its strobe).
The test was first built at 9d96980 with the model clocking sl_ctrl at REFB, where DIV sits in lock: on the
ff_hot fit of the CI run of 115fcd6 the model then found sl_ctrl "locked where the phase or count is wrong" from
70 starts at N = 10, 12 to 15 and 17, and not one with the pin's timing. On the five recorded fits with
ref_to_refb_ps added (`sealock-bench model`, at 4f992f6) every N and divider start state locks (lock_us
5.192 us, 4.392 at ss_cold), and model_long_lol is 0 over 100,000 noisy cycles. The logic cases
div_slip_ahead* and ref_step_slip flag LOL 6 cycles after the slip.

Slips behind are still caught only by the phase window: 336 cycles (144 at N = 10), cases div_slip_behind*
and ref_step_slip_back, which stay in as listed misses. The 64-cycle count cannot see a slip of one ring
period, since each REF period still holds one DIV edge. EARLY gives only a sign, and DIV a ring period late
still rises between REF's edges, which are 2 ns apart, so from sl_ctrl's ports it looks like a loop a few
picoseconds late. With the filter in, a quiet loop keeps EARLY one-sided for up to about 200 cycles, and
tracking steps at most one code in 80 cycles (Q1). A test needs a second threshold after the balance and less
than a ring period from it:

- a second sampler output strobing DIV about half a ring period after REFB, which is an analog change, or
- a probe that runs the divider one cycle at N - 1 and one at N + 1, so that one DIV edge comes a ring period
  early. In lock that edge lands ahead of REF, and after a slip behind it lands where lock would. But it moves
  DIV in lock every few tens of cycles, and that edge would enter every model figure judged on DIV's phase
  cycle by cycle. sl_div's answer to a modulus changed mid-count, and to N = 9 and 19, has not been simulated.

### Relock and CTRL.RELOCK

Loss of lock sets lol and RETAIN. A loss of lock while tracking, or a loss of REF while tracking (locked or
acquiring), takes the held-code path whether or not CTRL.RELOCK is set. Injection settles for 8 cycles
(the watchdog's flag takes up to 4 of them to clear through the DIV domain), SYNC pulses, and tracking
acquires again from the held codes: pull-in, the lock test, then the filter in. lol and RETAIN stay high until
lock is declared again. RETAIN holds the output through the whole relock. With the tt fit a 20-cycle REF stop
is relocked 79 cycles after REF returns, from every divider start state: at N = 16 with auto relock set and
clear, and at N = 10 and 18 with it clear. A slip is relocked 77 cycles after its LOL. (The relock path comes from C4.)

If the acquisition after a held-code relock or after a search fails (a rail pushed for LOCKCFG cycles, or 511
tracking cycles without lock), CTRL.RELOCK decides:

| CTRL.RELOCK | after a loss of lock or of REF | when an acquisition fails |
|---|---|---|
| clear | LOL and RETAIN, then a relock from the held codes (injection settle, SYNC, acquisition) | fail: injection off, RETAIN held, until CTRL.start is cleared or N or BAND is written |
| set (auto relock) | the same relock from the held codes | a full search (band and trim) from the ring reset, up to two such searches, then fail |

A third failed acquisition in a row, counting the first after start-up, sets fail with auto relock.

A REF stop longer than the watchdog's 8 DIV edges drops inj_en and locked and raises RETAIN at once, from
the DIV domain, and raises lol when the loop was locked. STATUS.ref_lost stays set until STATUS is written. When REF returns, the REF
domain sees the flag, acknowledges it and relocks from the held codes as above. A shorter stop is caught by
the next 64-cycle count. A missing REF seen during a search, injection settling or SYNC restarts the sequence
from the ring reset, because its counts are spoilt.

Writing N while running reruns the whole sequence from the ring reset with injection off. Writing BAND
while running reruns it with the trim search alone in the written band, or with the held codes when
CTRL.resume is set.

## Pause and resume

Setting CTRL.pause while tracking drops inj_en for one cycle, then raises pause, which stops the ring and
holds the divider in reset. The codes, the lock flag and the tracking filter are frozen. Clearing
CTRL.pause releases the ring, waits 2 cycles with injection off, turns injection on for 4 cycles, pulses SYNC
for 2, waits 2 and resumes tracking from the held codes, still locked, in the settling mode with the
starve-line filter bypassed. RETAIN stays high, and the filter out, until the first reversal of the
decisions, which shows that injection has pulled in the ring's restart phase, or 63 cycles of tracking,
whichever comes first; then the filter goes in. The settling accumulator's dither brings the reversal: with
the filter in, a quiet loop one code from its balance need not reverse for a whole window. On the model
(blocks-bench fits at tt, ss_cold, ss_hot and ff_cold, N = 10, 13, 16 and 18, 16 restart phases each) RETAIN
falls 17 to 26 cycles after the release with the phase within 5.3 ps of balance. The longest, at ff_cold and
N = 10, follows from the injector's late side there (3.7 ps of correction at +49 ps). A fixed wait of 1
cycle of tracking left the phase 23 ps off at N = 10 (tt), and one of 3 cycles 106 ps at ff_cold.

A pause is taken only in tracking. A request made during a search waits for tracking.

## RETAIN

RETAIN is high from reset until lock and whenever a search, a register write, a new N or a loss of lock
moves a code. A one-LSB tracking step under lock does not raise it, unless CTRL.retain_track is set, which
raises it for the cycle of each step. A TRIM write in manual mode raises it for 8 cycles. CTRL.retain holds
it high regardless.

## Registers

| address | name | bits |
|---|---|---|
| 0 | CTRL | 0 start, 1 pause, 2 retain, 3 retain on tracking steps, 4 track enable, 5 resume from held codes, 6 auto relock |
| 1 | NSEL | 4:0 N. A written word outside 10 to 18 is refused and sets STATUS.bad_n; a legal one clears it |
| 2 | BAND | 3:0 band |
| 3 | TRIM | 7:0 trim. Written when idle or in manual mode (tracking with track enable clear); refused otherwise |
| 4 | STATUS | 3:0 state, 4 locked, 5 lol, 6 fail, 7 bad_n, 8 ref_lost; a write clears ref_lost |
| 5 | LOCKCFG | 7:0 the run length of equal decisions (with the filter out) and of rail pushes that counts as a loss (32 after reset, at least 1) |

Clearing CTRL.start returns the controller to idle from any state, which also clears fail. A legal NSEL
write or a BAND write also leaves fail, because it reruns the sequence.

## Verification

`make logic` (or `benches/sealock-bench logic`) runs the logic bench. It closes sl_ctrl, Verilated, around
the loop model on the typical-corner fit and runs the cases of tests/cases/logic_cases.txt: every divider
start state at N = 10 to 18 and on corner-like fits, targets at band edges, targets outside every band,
BAND and N written while locked, refused N values, a trim pushed to its rail, pause and resume, REF
stopped (from every divider start state, with auto relock set and clear), RETAIN on tracking steps, TRIM writes
and the resume path. Targets near a band's top are also run on a fit whose bands overlap by about 1%, from every
divider start state (narrow_*). Cases ref_step step REF in lock with the filter in: 150 ps either way (the
injection takes the neighbouring ring edge) must end the lock within 32 cycles and relock from the held codes,
and 20 or 60 ps must leave it alone. Cases div_slip force a one-period divider slip ahead or behind (a REF
step of exactly T / N, which moves the injection to the neighbouring ring edge with no phase error and leaves
DIV a ring period off REFB; the model has no divider-slip option). Each must flag LOL within 32 cycles and
relock from the held codes, with auto relock set or clear. Those ahead pass (LOL in 6 cycles); those behind fail their 32
cycles (see Slips above) and stay in as listed misses, as does ref_step_slip_back. Every run is also checked cycle by cycle: a
code that moves outside a one-LSB tracking step must move under RETAIN, injection is on only from injection
settling through tracking, fail holds injection off and RETAIN high, FILT is high only while tracking in lock,
and with FILT high the trim steps at most once in 80 cycles (two filter time constants). The bench also runs the
transistor bench's d_cosim fixture alone in Icarus and in Verilator, and a reset test in Icarus that flags
every output bit that is unknown once reset has been applied. It prints each case, `failures` (failed
cases, each listed), `unknown_outputs` and `cpu_min`.

`make lint` runs Verilator's lint with every warning on.
