Design review
=============

This is sealock's review table: every finding of the design reviews, with the fix as the project built it,
the run that covers it and that run's figures. The findings come from the plan's design review ("sealock
design review of the plan": its first round R1 to R12, "Review of the revised plan" P1 to P5 and "Review of
the first loop" L1 to L11) and from the project's own second round of the plan (cases 1 to 6, tabled only
here). Each row's failing case is a short form of the review's text. Figures taken on the cells before issue 6
revised them (the first loop, the dynamic retain gate, the injector before REFB's starved stage) are left out;
they are in the repository's history.

How to read the columns:

- **Severity**: High where the loop would not lock or a limit would be missed, Medium where a budget, a
  figure or a check is weakened, Low for tooling.
- **Fix as built** is read from the cells (analog/), the controller (rtl/sl_ctrl.sv) and the benches
  (benches/), not from the plan. Where the fix is missing or only partly built, the cell says so.
- **Covered by** names the bench command, make target or unit test. The sign-off benches (blocks, supply,
  noise, glitch, loop, sampler_mm, buffer_mm) run at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot;
  the logic bench and the unit tests (`make unit`) have no corners. "blocks, chain part" and the like name a
  part of one bench (benches/src/part_*.cpp).
- **Figures** holds one item a run. "signoff sim, BENCH, CORNER" is
  `signoff sim signoff/sealock.toml BENCH --corner CORNER` on issue 6's cells, one bench at one corner a run,
  with other runs sharing the machine. Where a run fails or has no figure at a corner, the item says
  so and names the row of signoff/pending that carries it. The blocks bench at slow corners, the loop at the
  cold corners, sampler_mm and the noise bench are being mended, so these figures will move: replace the item
  of the run that moved, and leave the other columns alone.

The plan's first review (R1 to R12)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 20 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Figures
   * - R1
     - After the searches (injection off), a pause or a slip, the divider's count sits on any of the N ring
       edges, so DIV lands whole ring periods from REF and the loop slips or relocks for ever.
     - High
     - sl_div has a SYNC port and takes REFB: SYNC arms a flop on REFB's rise, the count reloads on the CK
       edges that follow, and a mask keeps DIV low until the first terminal count, so DIV next rises N ring
       edges after the edge that met REFB (case 1). sl_ctrl pulses SYNC for 2 cycles after 4 cycles of
       injection on every start, resume and relock, and again every 16 equal decisions while acquiring.
     - blocks, divider part (`sealock-bench blocks`; alone `make div`): counts, two SYNC reloads at the
       chain's top frequency and one after a pause at its bottom frequency, five corners. Logic bench
       (`make logic`): every divider start state, N = 10 to 18. `make unit`: test_model "SYNC aligns DIV to
       the strobe from all 16 divider start states", test_div reload cases. Loop bench: the divider leaves
       reset unaligned and is aligned only through SYNC, five corners.
     - * signoff sim, blocks, tt and ff_cold: the bench ran whole; the divider part passed.
       * signoff sim, blocks, ss_cold, ss_hot and ff_hot: the bench fails (sealock:spec:range_low); at
         ss_hot the chain part gives the divider no band edges. sl_div fails to count at 6.7 GHz at ss_hot
         and 8.5 GHz at tt (div_top_band).
       * signoff sim, loop, tt, ss_hot and ff_hot: aligned through SYNC and locked; ss_cold and ff_cold
         have no loop run (sealock:spec:loop_lock, cold_tuning_op).
       * logic: 0 of 50 cases failed (README's results).
   * - R2
     - The deterministic-jitter split was wrong: theta 4 ps x beta 0.6 to 0.8 gives 6.6 to 7.4 ps against
       6, and the divider's delay moves theta by about +10 / -7 ps over the corners.
     - High
     - One REF buffer in sl_inj feeds the injector's replica stage and REFB; REFB clocks the sampler and
       the divider; the sampler's clock path holds a replica of the CKDIV buffer and of the divider's output
       flop; CKDIV is taken from n2, one stage before NINJ (case 2). REFB is delayed by a stage starved from
       VCN and two inverters (L2). theta is now bounded through the pull and split as in P5. Not built:
       theta and beta at N = 10 and 18 (part_align's align_at is written, but no bench calls it).
     - blocks, alignment part (alone `make align`): sampler balance, path skew, beta at N = 16, five
       corners. Loop bench: theta_ps, pull_ps and dj_pp_ps on the whole transistor loop, five corners.
     - * signoff sim, blocks, tt: sampler balance -0.015 ps, path skew -0.76 ps, beta 0.677.
       * signoff sim, loop, tt: DJ 5.30 ps, pull +0.13 ps, theta -15.4 ps (theta is the replica stage's
         fall against NINJ's free-running edge; the transfer curve's zero lies away from that fall, and
         the pull is the figure that counts).
       * signoff sim, loop, ss_hot: DJ 6.50 ps, missed; ff_hot: DJ 8.22 ps, missed
         (sealock:spec:deterministic_jitter).
       * ss_cold and ff_cold: no loop run (sealock:spec:loop_lock). Alignment part fails at ss_cold, ss_hot
         and ff_hot (align_corners).
       * N = 10 and 18: not run.
   * - R3
     - A pull-down with a short pulse only advances late edges, so early edges, and the fast half of
       dither, ripple and noise, go uncorrected.
     - High
     - sl_inj pulls NINJ up (a starved pull-up mirrored from VCN) from REF's rise until the replica stage
       falls, then down (an slvt switch over a 48-fin sink on VCN) in a starved window after it: early
       edges are retarded and late ones advanced.
     - blocks, alignment part: the transfer curve at 0, +-2, +-5, +-10, +-20, +-30 and +-50 ps and at two
       points 1 ps either side of its zero, beta, beta_early and beta_late, five corners (`make review-r3`
       runs it alone at tt). Supply bench: beta from four injections, five corners. Loop model: +20 and
       -20 ps REF steps (`sealock-bench model` on a fit). Loop bench: a +20 ps REF step at cycle 8.
       `make unit`: test_align "late REF retards, early REF advances".
     - * signoff sim, blocks, tt: beta 0.677 (early 0.669, late 0.683).
       * signoff sim, supply, tt: beta 0.676; ff_cold: beta 0.74.
       * signoff sim, blocks, ff_cold: ran; its curve is not copied here.
       * signoff sim, blocks, ss_cold, ss_hot and ff_hot: no curve; the outer injections, placed at -50 ps
         (ss_cold, ss_hot) and +2 ps (ff_hot), met -75.2, -66.4 and +8.1 ps (align_corners,
         sealock:spec:range_low).
   * - R4
     - A band search at mid-trim on 64-cycle counts (1.56%) picks a band whose trim cannot reach the
       target, and 96-cycle trim counts resolve only 26 LSB, so injection starts up to 1% off.
     - High
     - sl_ctrl searches the band at trim 0 for the highest band that counts below the target: three steps
       on 64-cycle counts, the last on a 256-cycle count that a band passes only 3 or more counts below 256.
       The trim search decides bits 7 and 6 on 64-cycle counts and bits 5 and 4 on 256-cycle counts, then
       takes the middle of the last 16 codes. Every count waits 8 settling cycles. The sequence takes about
       1300 REF cycles (plan 1232).
     - Logic bench (`make logic`, no corners): start states at N = 10 to 18 on the tt fit and on fits 15%
       slow and fast or with a 20% wider trim span, targets at band edges (edge cases). blocks, model part:
       lock_us, the worst N from every divider start state on the corner's own fit, five corners.
     - * signoff sim, blocks, tt: lock 5.48 us (N = 14).
       * signoff sim, blocks, ff_cold: 7.976 us, missed against 6 (sealock:spec:lock_time).
       * signoff sim, blocks, ss_cold, ss_hot and ff_hot: no fit, the bench fails (sealock:spec:lock_time).
       * logic: 0 of 50 cases failed; 5.2 to 5.45 us over N on the tt fit (doc/sl_ctrl.md).
   * - R5
     - The lock flag needed 64 cycles while the transistor loop ran 40 to 60, so loop.locked could never be
       1; a 100-cycle run costs over 30 minutes a corner.
     - Medium
     - `locked` is the loop bench's own test: DIV within 10 ps of the sampler's strobe and EARLY both ways
       over the last 16 REF cycles. The run is 28 REF cycles from the tuned code with a +20 ps REF step at
       cycle 8. sl_ctrl's lock detector is 4 windows of 8 cycles and the 64-cycle count. Not built: the
       two-run form; the bench's test does not check that every REF period holds N ring edges, which the
       architecture's definition of locked includes.
     - Loop bench (`sealock-bench loop`, `make loop`), five corners, printing cpu_min_loop and
       cpu_min_bench. `make unit`: test_measure's locked cases.
     - * signoff sim, loop, tt: locked, DIV within 3.5 ps of the strobe; 9.2 CPU minutes for the 28 cycles,
         10.8 for the bench.
       * signoff sim, loop, ss_hot and ff_hot: locked.
       * signoff sim, loop, ss_cold and ff_cold: no operating point in the tuning run
         (sealock:spec:loop_lock, cold_tuning_op).
   * - R6
     - Bias and DAC-chain noise is frequency noise common to all five stages: one 10 uA device gives about
       4 to 6 ps after injection at ss_hot (estimate), the whole random-jitter budget.
     - High
     - A budget line of its own (1.5 ps). ITRIM is about 100 uA at tt (Imin 83 to 126 uA over the corners);
       VBN is filtered by 32 kohm and 600 fF to VSS, a 5.5 to 6 MHz pole with the trim DAC's gates. The
       noise bench treats noise on VBN, ITRIM, VCP and VCN as frequency noise common to all stages, shaped
       by the corner's beta. The line is not met: the chain's noise, mostly the band DAC's pass gates and
       the filter resistor, is about five times its budget.
     - Noise bench (`sealock-bench noise`; `make plot-noise` at ss_cold), judged at ss_cold and ss_hot.
       `make unit`: test_noise.
     - * signoff sim, noise, tt: 8.26 ps (ring devices 2.57 ps, bias and DAC chain 7.85 ps).
       * signoff sim, noise, ss_hot: 10.07 ps, missed against 4 (sealock:spec:random_jitter).
       * signoff sim, noise, ss_cold: stops on the ring .noise run's operating point
         (sealock:spec:random_jitter, sl_inj_cold).
   * - R7
     - The top of the range is short (5.9 GHz x 0.75 = 4.43 GHz at ss), and the trim span was set in
       current while overlap is judged in frequency, so a ring with g 0.6 leaves gaps.
     - High
     - The band DAC's legs step about 7% a band, covering 1.956 to 5.982 GHz at tt. Spans and overlaps are
       measured in frequency, band by band, through the bias, both DACs and the ring with its loads (L7).
       The g window of 0.83 to 1 gave way to the bound on g's spread (P1); g is printed for every band.
     - blocks, chain part: fmin_ghz, fmax_ghz, overlap_pct and g_b0 to g_b15, five corners.
     - * signoff sim, blocks, tt: 1.956 to 5.982 GHz, least overlap 1.61%.
       * signoff sim, blocks, ff_cold: 1.969 to 5.920 GHz, least overlap 1.09%.
       * signoff sim, blocks, ss_cold, ss_hot and ff_hot: the bench fails, so no range is judged
         (sealock:spec:range_low, range_high, band_overlap).
   * - R8
     - The S/beta window: SIJ needs beta high and DJ needs it low, and a lightly starved ring has S near 1
       at 0.665 V (estimate), about 100 ps p-p.
     - High
     - S is measured through the bias, DACs and ring on a rippled supply. The starved ring's own S (about
       -0.77) is mostly cancelled inside the chain: above the VBN filter's pole the trim DAC's gate-drain
       capacitance lifts VBN with the supply, and its stacks' output conductance raises ITRIM with VDD
       (notes in sl_bias). No separate supply-following share of the starve current was built, and the
       injection was not strengthened for S.
     - Supply bench (`sealock-bench supply`): S, beta, s_over_beta, then the model's 5 mV, 20 MHz ripple
       run for sij_pp_ps, five corners; the ripple run takes the corner's S and beta and the rest of the tt
       fit. `make unit`: test_model's ripple cases, test_chain's modulation fit.
     - * signoff sim, supply, tt: 16.7 ps (S +0.186, beta 0.676).
       * signoff sim, supply, ss_cold: 14.0 ps; ss_hot: 21.0 ps; ff_hot: 21.5 ps.
       * signoff sim, supply, ff_cold: 38.7 ps (S +0.518, beta 0.74, abs(S) / beta 0.70, at the plan's
         bound).
   * - R9
     - Injection can hold the ring on (N +- 1) x REF after a BAND or N write: EARLY alternates, so lock is
       declared and loss of lock never fires.
     - High
     - sl_ctrl declares lock only when the DIV count over 64 cycles is within 1 of 64 as well as the
       decisions being both ways, and loses lock on a count off by more. Writing N while running reruns the
       whole sequence with injection off; writing BAND reruns the trim search in that band (the held codes
       with CTRL.resume). sl_div loads a new N at its terminal count.
     - Logic bench: band_write_up, band_write_down, band_write_far, n_write_12, n_write_18 and the bad_n
       cases. The logic fault lock_count_ignored (tests/faults) must fail spec:logic_bench.
     - * logic: 0 of 50 cases failed, 0 unknown outputs (README's results).
       * The fault lock_count_ignored was caught by the logic bench when it was added (commit 86fcf08).
   * - R10
     - RETAIN from the REF domain releases at a random phase of CKIN: the latch holds either level and about
       40% of releases give a runt (estimate).
     - High
     - sl_retain takes RETAIN through two flops on CKIN (RETAIN sets the first at once), a latch open while
       CKIN is low, then the NAND gate and the buffer; the stages are static (L10). CKOUT is held low. PAUSE
       is retimed inside sl_ring by a latch open while n1 is low. Open: after a ring reset with RETAIN high,
       one whole CKIN pulse passes to CKOUT.
     - Glitch bench (`sealock-bench glitch`, `make glitch`): RETAIN and PAUSE at 16 phases at 2.5 and 4.5
       GHz and a 1 us pause, five corners. `make review-r10`: blk_retain at 16 phases at 2.5, 4.0 and 4.5
       GHz, tt. `make unit`: test_glitch.
     - * signoff sim, glitch, tt, ss_cold, ss_hot, ff_cold and ff_hot: 0 runt pulses.
       * blk_retain at 4 GHz, phase 0, on the static cell, five corners: 0 runts (doc/sl_retain.md).
       * The start-up pulse: sl_retain_start_pulse.
   * - R11
     - Range is judged at trims 0 and 255 while loss of lock fires at a rail: at ss, N = 18, the lock code
       sits 3 LSB from 255 and the loop relocks for ever; a target just outside every band never sets fail.
     - High
     - In sl_ctrl a rail counts as loss of lock only while the decisions push past it for LOCKCFG cycles
       (32 after reset); with auto relock two searches are tried, then fail; before the first lock a rail
       push or 511 cycles without lock fail the try. A trim search that ends in the top or bottom 16 codes
       steps the band toward that rail and searches once more; at band 15 or 0 a 256-cycle count at the
       rail decides fail. Not shown: that the locked code of every N sits 16 codes from either rail at every
       corner; the chain part prints code_rail_margin at 4 GHz only.
     - Logic bench: outside_above and outside_below at 0.3% and 20%, with and without auto relock;
       rail_top_b9. blocks, chain part: code_rail_margin at 4 GHz. blocks, model part: lock at every
       N = 10 to 18 on the corner's fit.
     - * logic: 0 of 50 cases failed.
       * signoff sim, blocks, tt and ff_cold: the model locked every N from every divider start state.
       * signoff sim, loop, tt: tuned to band 10, trim 80 (README).
       * signoff sim, blocks, ss_cold, ss_hot and ff_hot: no fit (sealock:spec:lock_time).
   * - R12
     - In the searches and in pause the TSPC's dynamic nodes leak while CK stops, and REF pulses during a
       pause clock a stopped ring.
     - Medium
     - sl_core ties sl_div's RST to PAUSE, which sl_ctrl raises in the ring reset and in a pause; sl_div
       holds every node in reset and is reloaded by SYNC on resume. sl_ctrl drops INJ_EN one cycle before
       PAUSE and keeps it low through the pause. A watchdog clocked by DIV sets ref_lost after 8 DIV edges
       without a REF edge, drops INJ_EN and raises RETAIN at once.
     - Logic bench: pause_250, pause_2000, ref_stop_20, ref_stop_2. blocks, divider part: DIV held low
       through a pause, then a SYNC reload. Glitch bench: the PAUSE cases and the 1 us pause. `make
       div-reset`: sl_div's operating point with RST held and no initial condition, N = 10 to 18, five
       corners. blocks, model part: relock after a pause.
     - * logic: 0 of 50 cases failed.
       * signoff sim, glitch, all five corners: 0 runt pulses.
       * signoff sim, blocks, tt: relock 17 cycles, against the stretch row's 12 (model; missed).
       * signoff sim, blocks, tt and ff_cold: divider part passed; other corners as R1.
       * `make div-reset`: its last run is not recorded here.

Review of the revised plan (P1 to P5)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 20 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Figures
   * - P1
     - One trim DAC serves every band, so a g window of 0.6 to 1 cannot hold: about 370 codes against 255.
     - High
     - The bound is on g's spread: the chain part prints codes_needed = g_max x (1.087^(1/g_min) - 1) /
       0.04% from the measured g of every band, with g_min, g_max and lsb_pct. slvt stage switches and
       32-fin starve devices keep g near 0.90 to 0.94 at tt (sl_fsdac and sl_ring notes). No row judges
       codes_needed against 255: it is printed only. The supply share is as R8: not built as a share.
     - blocks, chain part, five corners. `make unit`: test_chain "codes needed" cases. S: supply bench
       (R8).
     - * signoff sim, blocks, tt and ff_cold: printed; not copied here.
       * signoff sim, blocks, ss_hot: the chain part stops on its checks (chain_kick); ss_cold and ff_hot:
         the bench fails on its alignment part, so nothing is judged there (sealock:spec:range_low).
   * - P2
     - The plan's bench budgets add to 182 CPU minutes at five corners before faults, about 244 with them,
       past CI's limit on 2 cores; a loop that settles in 30 to 43 cycles must run whole.
     - Medium
     - Supply, glitch and noise are short benches of their own beside blocks; the loop takes the chain's
       code (three short chain runs), corrects it on the whole core in at most three runs, and runs 28 REF
       cycles. The one fault built, lock_count_ignored, is aimed at the logic bench. Not built: each
       bench's share measured with it running alone (every figure so far was taken with other runs on the
       machine), the circuit and layout faults, and a recorded CI total against 180 minutes.
     - cpu_min printed by every bench (signoff keeps it in each run's command.log); `make test` prints the
       sign-off run's CPU time.
     - * signoff sim, each bench, tt, machine shared: loop 10.8 (9.2 for the 28 cycles), blocks 5.2,
         supply 1.8, noise 2.4, glitch 2.1, buffer_mm 1.8 CPU minutes (README); shares 12, 6, 1.5, 3, 3, 2.
       * Over their shares: blocks_cpu (divider part 3.4 against 1), supply_cpu.
       * Faults not built: fault_circuit_model, fault_circuit, fault_layout.
   * - P3
     - In the two-run form an unfitted divider delay starts the transistor run about 4.5 LSB off its lock
       code, and a lock test made only on the behavioural settling would pass a loop 11 ps off.
     - High
     - The lock test is applied to the transistor run, which is the loop bench's only run: the whole
       transistor loop runs at every corner. The two-run form and its fits (the divider's delay, the
       transfer curve's zero) were not built, and the run is a fixed 28 cycles, not run until the trim holds
       two adjacent codes.
     - Loop bench: locked and pull_ps, five corners.
     - * signoff sim, loop, tt: locked, pull +0.13 ps.
       * signoff sim, loop, ss_hot: pull +1.54 ps; ff_hot: +2.51 ps, both over the plan's 1.5 ps
         (sealock:spec:deterministic_jitter).
       * ss_cold and ff_cold: no loop run (sealock:spec:loop_lock).
   * - P4
     - The two-run form's settling run injects through the fitted transfer curve, so the comparison would
       test the model against itself; beta fitted within 10% moves the settling time constant by +20 / -17%.
     - Medium
     - The +20 ps step is taken in the transistor run (cycle 8). The model's step response
       (`sealock-bench model`) and the comparison (fit_decay, compare_step) are written and unit-tested, but
       the loop bench does not run the model's step and prints no settle_err_pct or peak_err_pct. beta is
       the measured curve's slope at its zero; no 2% fit tolerance is checked.
     - Rows step_settling and step_peak (loop bench, five corners). `make unit`: test_model's decay fit
       and "step comparison: +20% settling, +10% peak".
     - * No figure at any corner (sealock:spec:step_settling, sealock:spec:step_peak).
   * - P5
     - The plan gave theta +-2 ps in all and the sampler another +-2 ps, leaving nothing for the REF
       buffer, the replica flop and the injector replica (7 ps in the first loop); at beta 0.8 a 2 ps theta
       is already 1.6 ps of pull.
     - High
     - sl_sampler delays D and its complement equally (an always-on pass gate beside the inverter), with
       full precharge and buffered latch inputs; REFB's starved stage and two inverters are split so that
       the injected edge holds still where the sampler balances. The blocks bench prints the sampler's
       balance (DIV against its strobe), the path skew and an estimate of the pull. Not built: the runs at
       N = 10 and 18. Open: the balance moves about 0.8 ps with the last decision (sl_sampler_memory).
     - blocks, alignment part: sampler_balance_ps, path_skew_ps, pull_estimate_ps, five corners. Loop
       bench: pull_ps, five corners. `make unit`: test_align.
     - * signoff sim, blocks, tt: sampler balance -0.015 ps (limit +-1), path skew -0.76 ps (+-0.8).
       * signoff sim, loop, tt: pull +0.13 ps; ss_hot +1.54 ps and ff_hot +2.51 ps, over 1.5
         (sealock:spec:deterministic_jitter).
       * signoff sim, blocks, ff_cold: ran; not copied here. ss_cold, ss_hot and ff_hot: the alignment part
         fails (align_corners). Loop at ss_cold and ff_cold: none (sealock:spec:loop_lock).

The project's second review of the plan (cases 1 to 6)
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 20 26

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Figures
   * - 1
     - SYNC leaves the logic on REF's falling edge, 8 ring periods after the injected edge at N = 16 but 8.5
       at N = 17, so a divider that reloads on the first ring edge after SYNC can settle whole ring periods
       from REFB and never lock.
     - High
     - sl_div takes REFB as an input. SYNC only arms a flop clocked by REFB; the reload follows on the CK
       edges after REFB's rise, and a mask keeps DIV low until the first terminal count, so DIV next rises N
       ring periods after the edge that met REFB.
     - As R1: blocks, divider part (`make div`), five corners; `make unit` test_div "reload: DIV next rises
       10 edges after the edge nearest REFB" and its other reload cases; the loop bench, aligned only
       through SYNC.
     - * As R1.
   * - 2
     - With CKDIV taken from NINJ, the sampler compares the edge that the injection has already moved, so a
       4 ps sampler offset can balance a ring that drifts 16 ps each period.
     - High
     - CKDIV is buffered from n2, the stage before NINJ (n3), and the injection instant is the buffered REF
       through a replica of one starved stage, so DIV's edge is fixed before the pull.
     - Loop bench: pull_ps, five corners. blocks, alignment part: path_skew_ps, five corners.
     - * As P5.
   * - 3
     - Tracking balances the sampler, so an untrimmed sampler offset pulls every injection by beta times
       the offset, which the plan's DJ budget left out.
     - Medium
     - sampler_mm prints dj_with_offset_ps, a recorded DJ plus 0.68 x the offset, and dj_with_offset_fits,
       but does not fail on it; its recorded DJ (3.46 ps tt, 2.72 ss_hot, 5.51 ff_hot) are the first locked
       loop's, not this issue's. Not done as planned.
     - sampler_mm (`sealock-bench sampler_mm`, `make mismatch`), five corners.
     - * signoff sim, sampler_mm, every corner: the nominal run stops on "timestep too small"
         (sealock:spec:sampler_offset).
       * With this issue's ff_hot DJ the sum would be worse still (sampler_offset_in_dj).
   * - 4
     - No bench checks the trim DAC's mismatch; a 3-sigma step of several LSB at the major code transition
       would add about 13 ps of deterministic jitter.
     - High
     - sl_trimdac's legs are degenerated copies of the bias unit; the size estimate gives 0.8 LSB at 3
       sigma at code 127 to 128. The 30-seed run at the major transitions is not built.
     - None yet.
     - * trimdac_mismatch.
   * - 5
     - A target 0.39 to 0.64% above a band's trim-0 frequency ends the trim search within 16 codes of the
       rail, so a second search pushes lock time to 7.2 us.
     - Medium
     - The band search's last 256-cycle count passes a band only when it counts 3 or more below 256 at trim
       0, which keeps about 16 codes from the low rail. The upper rail is not checked in the band search: a
       target near a band's top still ends the trim search in its top 16 codes, and the second search one
       band up follows.
     - Logic bench: the edge cases at band edges and the start states. blocks, model part: lock_us, five
       corners.
     - * logic: 0 of 50 cases failed.
       * signoff sim, blocks, tt: 5.48 us; ff_cold: 7.976 us, missed (sealock:spec:lock_time).
   * - 6
     - The step-peak comparison takes the largest phase error, which is the applied 20 ps step in both the
       model and the transistors, so it cannot see a wrong tracking gain.
     - Medium
     - Not built: fit_decay's peak is still the largest deviation from the step on, which is the applied
       step (test_model checks that definition), and the comparison is not wired into the loop bench.
     - Row step_peak (loop bench, five corners).
     - * No figure at any corner (sealock:spec:step_peak).

Review of the first loop (L1 to L11)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 20 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Figures
   * - L1
     - A one-LSB trim step moved the ring's phase about 15 ps, against the 2.4 ps that one tracking LSB
       should move the sampled phase, so the loop could not hold a 10 ps window.
     - High
     - Each bit has a drain switch to ITRIM and an slvt PMOS of the same size that steers its current to a
       dump node while off; the dump is a quarter-size reference diode fed by a quarter-size copy of the
       minimum leg, so it sits within a few mV of ITRIM and a switched bit's drain does not move. Steering to
       VDD, as first planned, still kicked 26 ps at 127 to 128 (doc/failures.md).
     - blocks, chain part: kick_ps for 55/56, 63/64 and 127/128 both ways at the 4 GHz band, five corners.
       `make review-l1`: blk_trim_kick at band 10, tt. `make unit`: test_chain's kick cases.
     - * signoff sim, blocks, tt: 0.18 to 1.82 ps.
       * signoff sim, blocks, ff_hot: 2.44 ps, missed against 2 (chain_kick).
       * signoff sim, blocks, ss_hot: the chain part stops on its checks (chain_kick).
       * ss_cold and ff_cold: not copied here.
   * - L2
     - The sampler balanced about 17 ps from the injection's zero, so every period was pulled -11.8 ps and
       the 10 ps lock window was missed.
     - High
     - REFB, the sampler's and divider's clock, is delayed in sl_inj by a stage starved from VCN (10 fins)
       and two inverters, so the strobe follows the ring's stage delay over the bands. sl_sampler delays D
       and its complement equally and precharges every node of its stack. See P5 for the split.
     - Loop bench: pull_ps, five corners. blocks, alignment part: sampler_balance_ps (what the review
       called the sampler bench's balance), five corners.
     - * signoff sim, loop, tt: pull +0.13 ps; signoff sim, blocks, tt: balance -0.015 ps.
       * signoff sim, loop, ss_hot: +1.54 ps; ff_hot: +2.51 ps, over 1.5
         (sealock:spec:deterministic_jitter).
       * ss_cold and ff_cold: no loop (sealock:spec:loop_lock); the balance at ss_cold, ss_hot and ff_hot:
         alignment part fails (align_corners); the balance's memory (sl_sampler_memory).
   * - L3
     - Pull-in at one LSB a cycle overshot about 5 codes and the 8-count accumulator walked back too slowly:
       over 40 cycles to settle.
     - Medium
     - sl_ctrl pulls in one LSB every two cycles, backs off one LSB at the first reversal, then steps after
       four net decisions of one sign, and pulses SYNC again every 16 equal decisions while acquiring. The
       loop model exists and runs pull-ins from -16, -8, +8 and +16 codes off, but only on the recorded tt
       fit (`sealock-bench model`, `make model-plots`); the blocks bench runs only lock and relock on each
       corner's fit.
     - `make model-plots` (tt fit). Logic bench: resume_offset_m12 and resume_offset_p12. Loop bench:
       settling of the transistor loop, five corners.
     - * Model on the tt fit: 21 to 39 cycles without overshoot (doc/sl_ctrl.md).
       * signoff sim, loop, tt, ss_hot and ff_hot: locked within the 28 cycles; no settling figure
         (sealock:spec:step_settling).
       * ss_cold and ff_cold: no loop (sealock:spec:loop_lock).
   * - L4
     - At ss_cold and ff_cold the operating point of the loop and tuning runs failed at inner stack nodes
       of sl_div: no cold figure existed.
     - High
     - sl_div holds every count bit at one in reset and gives each node between two off devices its own
       reset device; sl_retain is static. No element was added inside a cell for the simulator. Not mended:
       the whole-core tuning run still has no operating point at the cold corners (singular at sl_div's
       inner nodes nfh and nf6), and sl_inj's inner nets have no path to a rail with EN low.
     - `make div-reset` (five corners, N = 10 to 18); blocks, divider part; loop bench at ss_cold and
       ff_cold.
     - * signoff sim, loop, ss_cold and ff_cold: no operating point in the tuning run
         (sealock:spec:loop_lock, cold_tuning_op).
       * signoff sim, noise, ss_cold: stops on an operating point (sl_inj_cold).
       * signoff sim, blocks, ff_cold: the bench ran whole, the divider part among its parts.
   * - L5
     - The loop bench cost 45.5 CPU minutes at tt under CI's load; five corners and the other benches pass
       CI's 120 minutes on 2 cores.
     - Medium
     - Tuning runs on the bias, DAC and ring chain (three short runs), corrected on the whole core in at
       most three runs; the transistor loop runs 28 REF cycles. Not built: running until settled where that
       fits in 30 CPU minutes, the two-run form, and shares measured alone (P2).
     - cpu_min_loop and cpu_min_bench printed by the loop bench; `make test` prints the sign-off run's CPU
       time.
     - * signoff sim, loop, tt: 9.2 CPU minutes for the 28 cycles, 10.8 for the bench, machine shared.
       * CI's total: not recorded here.
   * - L6
     - S = -0.76 at tt and -0.80 at ss_hot with beta 0.68: SIJ about 64 to 67 ps against 50; the plan's g
       window forced heavy starving, which puts S near -1.
     - High
     - As R8: the g window gave way to P1's bound; the chain's S is cancelled by the trim DAC's coupling and
       output conductance, not by a separate share or a stronger injection.
     - Supply bench, five corners.
     - * As R8.
   * - L7
     - blk_ring_tune and blk_ring_supply fed ITRIM from an ideal 100 uA source, leaving out the bias and
       trim DAC's spread and supply dependence.
     - Medium
     - The blocks bench's chain part and the supply bench run the corner's bias, trim DAC, band DAC and
       ring with its loads. The ideal-source decks stay as development decks, not sign-off benches.
     - blocks, chain part; supply bench; five corners.
     - * As R7 and R8.
   * - L8
     - blk_ring_tune at ff_hot printed meas_ok = 0 and f_ghz = -2e-08, and the runner exited 0.
     - Medium
     - The chain part reads each frequency from the ring's edges and fails a window with too few edges or a
       run that ended before its stop time; every bench deck must print its end marker, and any ngspice error
       or failed measure voids the run. Not done for development decks run by `sealock-bench block DECK`,
       which tolerates missed measures: blk_ring_tune still reports meas_ok for the reader.
     - blocks, five corners. `make unit`: test_chain "a window with too few edges fails", test_measure "an
       error line voids the run", "a missing deck fails".
     - * The unit tests above (`make unit`, no corners); not run for this table.
   * - L9
     - `make review-r3` failed: the runner read a deck's figure ptc_failed = 0 as an ngspice error, and the
       runner's kit file had no INVx1 for blk_sampler.
     - Low
     - A line of the form name = number is always read as a figure; the kit file holds INVx1 and INVx2.
       `make review-r3` now runs the blocks bench's alignment part alone at tt.
     - `make unit`: test_measure "a figure named failed is read as a figure". blocks, alignment part, five
       corners.
     - * As R3.
   * - L10
     - sl_retain's dynamic flops lost their state within about 1 us of a pause at tt, and at 125 C a 100 ns
       pause could leave the gate half open.
     - Medium
     - Static transmission-gate flops and latch, 56 devices; RETAIN sets the first flop at once.
     - Glitch bench: a 1 us pause at the 4.5 GHz setting on two lanes, one held by RETAIN, five corners.
     - * signoff sim, glitch, all five corners: 0 runt pulses.
       * Largest drift of a stored node over the 1 us pause: 0.012 mV at ff_hot (doc/sl_retain.md).
   * - L11
     - `make plots` calls gnuplot, which neither .ci/run nor the README's set-up installed.
     - Low
     - .ci/run installs gnuplot-nox and the README's set-up names it. Not done: `make plots` has not been
       run whole on a clean machine, and the README's set-up does not name Icarus Verilog (iverilog), which
       `make logic` calls (.ci/run only checks that it is present).
     - `make plots` on a clean machine after the README's set-up: not run.
     - * None.

Smaller points of the first round
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - As built, and its run
   * - sl_ctrl clocked on REF's falling edge; rising REF edges inject
     - Built (rtl/sl_ctrl.sv, sl_inj).
   * - At most 320 devices in the loop
     - Missed: 450 (loop_devices).
   * - DIV about 50% duty
     - The divider part prints div_duty_dev_*_pct and fails beyond 50 / N + 2%.
   * - The logic's power from the flow added to the loop's
     - Not yet: sl_ctrl has not been through the flow (flow, sealock:spec:flow_setup).
   * - Settling compared as a fitted decay time
     - fit_decay is built and unit-tested; the comparison is not wired (sealock:spec:step_settling).
   * - Lock budget counts ring reset and DAC settling
     - The model's lock time runs the whole sequence from reset (R4).
   * - Duty split 1.5% + 2.5%
     - signoff sim, loop, tt: 51.39%; ss_hot 50.70%, ff_hot 51.31%. signoff sim, buffer_mm, all five
       corners: within 45 to 55% (tt 49.86 to 53.29%).
   * - theta and DJ at N = 10 and 18 as well as 16
     - Not run (R2).
   * - Counts read with a tolerance of 1
     - The lock and loss-of-lock count passes 63 to 65 of 64.
   * - RETAIN on tracking steps only with CTRL.RETAIN_TRACK
     - Built; logic bench cases retain_track_on and retain_track_off.
