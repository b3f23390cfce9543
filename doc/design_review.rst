Design review
=============

This is sealock's review table: every finding of the design reviews, with the fix as the project built it,
the run that covers it and that run's figures. The findings come from the plan's design review ("sealock
design review of the plan": its first round R1 to R12, "Review of the revised plan" P1 to P5 and "Review of
the first loop" L1 to L11) and from the project's own second round of the plan (cases 1 to 6, tabled only
here). Each row's failing case is a short form of the review's text. Figures taken on the cells before the logic, model and corners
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
- **Figures** holds one item a run. "signoff sim, BENCH, CORNER" is `signoff sim signoff/sealock.toml BENCH
  --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, the figures of each corner read from its command.log and the
  row verdicts from the run's log, with other runs sharing the machine. The runs tabled: blocks, supply,
  sampler_mm, buffer_mm and noise (ss_cold and ss_hot only) at commit 1223e4e; loop and glitch at af8e322,
  the final circuits; `make crossings` at fd2fd3d (doc/crossings.md); the logic bench before af8e322's
  change to sl_ctrl. The blocks bench's lock_us was made before that change; "lock routine, final sl_ctrl"
  is the model's lock routine on the blocks bench's fits with the final sl_ctrl. Where a run fails, misses
  or has no figure at a corner, the item says so and names the row of signoff/pending that carries it.
  "Arithmetic here" marks a sum made for this table, not printed by a bench. A CI run of the final tree is
  in progress: when its figures land, replace the item of the run that moved and leave the other columns
  alone.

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
     - * signoff sim, blocks, five corners: the divider part passed at every corner (counts at N = 10 and 18
         at both ends of the chain's range, two SYNC reloads at the top and one after a pause at the bottom).
         sl_div fails to count at 6.7 GHz at ss_hot and 8.5 GHz at tt (div_top_band).
       * signoff sim, loop, five corners: aligned through SYNC and locked at every corner.
       * logic: 0 of 50 cases failed, 0 unknown outputs (before af8e322's change to sl_ctrl).
       * make crossings, ss_hot with rscale = cscale = 0.85: the divider misses its count at the 7.7 GHz band
         edge (crossing_ss_passives).
   * - R2
     - The deterministic-jitter split was wrong: theta 4 ps x beta 0.6 to 0.8 gives 6.6 to 7.4 ps against
       6, and the divider's delay moves theta by about +10 / -7 ps over the corners.
     - High
     - One REF buffer in sl_inj feeds the injector's replica stage and REFB; REFB clocks the sampler and
       the divider; the sampler's clock path holds a replica of the CKDIV buffer and of the divider's output
       flop; CKDIV is taken from n2, one stage before NINJ (case 2). REFB is delayed by a stage starved from
       VCN and two inverters (L2). The sampler's strong-arm has an always-on NMOS between its drains (Ns12,
       P5). theta is bounded through the pull and split as in P5. Not built: theta and beta at N = 10 and
       18 (part_align's align_at is written, but no bench calls it: align_n10_n18).
     - blocks, alignment part (alone `make align`): sampler balance, path skew, beta at N = 16, five
       corners. Loop bench: theta_ps, pull_ps and dj_pp_ps on the whole transistor loop, five corners.
     - * signoff sim, blocks, five corners: sampler balance -1.02 (tt), -1.02 (ss_cold), -1.84 (ss_hot),
         -1.01 (ff_cold), -1.44 ps (ff_hot); path skew -0.76, -5.34, +0.62, -1.03, +3.46 ps; beta 0.676,
         0.725, 0.661, 0.740, 0.641 (against the plan's split: P5).
       * signoff sim, loop, five corners: DJ 3.93 (tt), 2.11 (ss_cold), 4.26 (ss_hot), 4.59 (ff_cold) ps;
         ff_hot 6.18 ps, missed against 6 (sealock:spec:deterministic_jitter). Pull -1.19, -2.24, -0.43,
         -1.43, +0.76 ps; theta -13.5, -17.1, -14.1, -12.5, -11.5 ps (theta is the replica stage's fall
         against NINJ's free-running edge; the transfer curve's zero lies away from that fall, and the pull
         is the figure that counts).
       * N = 10 and 18: not run (align_n10_n18).
   * - R3
     - A pull-down with a short pulse only advances late edges, so early edges, and the fast half of
       dither, ripple and noise, go uncorrected.
     - High
     - sl_inj pulls NINJ up (a starved pull-up mirrored from VCN) from REF's rise until the replica stage
       falls, then down (an slvt switch over a 48-fin sink on VCN) in a starved window after it: early
       edges are retarded and late ones advanced.
     - blocks, alignment part: the transfer curve at +-3, +-5, +-10, +-20, +-30 and +-50 ps about its zero,
       at -80 and -100 ps, and at two points 1 ps either side of its zero, placed from a nine-point pilot
       run; beta, beta_early and beta_late, five corners (`make review-r3` runs it alone at tt). Supply
       bench: beta from four injections, five corners. Loop model: +20 and -20 ps REF steps (`sealock-bench
       model` on a fit). Loop bench: a +20 ps REF step at cycle 8, and the model's run of the same step on
       the loop's own step fit. `make unit`: test_align "late REF retards, early REF advances".
     - * signoff sim, blocks, five corners: beta (early, late) 0.676 (0.671, 0.681) at tt, 0.725 (0.727,
         0.724) ss_cold, 0.661 (0.665, 0.657) ss_hot, 0.740 (0.737, 0.743) ff_cold, 0.641 (0.635, 0.645)
         ff_hot; the curve's zero at +4.50, -1.73, +3.49, +4.68 and +9.31 ps; at tt the early side still
         pulls 51.3 ps at 92.7 ps early.
       * signoff sim, supply, five corners: beta 0.676, 0.727, 0.661, 0.740, 0.644.
       * signoff sim, loop, five corners: the +20 ps step is pulled back at every corner; decay 1.23 (tt),
         0.54 (ss_cold), 0.96 (ss_hot), 1.61 (ff_cold), 1.74 cycles (ff_hot); the model's comparison is P4.
   * - R4
     - A band search at mid-trim on 64-cycle counts (1.56%) picks a band whose trim cannot reach the
       target, and 96-cycle trim counts resolve only 26 LSB, so injection starts up to 1% off.
     - High
     - sl_ctrl searches the band at trim 0 for the highest band that counts below the target: three steps
       on 64-cycle counts, the last on a 256-cycle count that a band passes only 3 or more counts below 256.
       A band whose 64-cycle count equals its window is counted again over 256 cycles, and the recount
       decides. The trim search decides bits 7 and 6 on 64-cycle counts and bit 5 on a 256-cycle count, and
       stops in the middle of a 32-code bin clear of both rails, and the pull-in covers the rest; only in a
       bin at a rail is bit 4 decided (256 cycles; the trial at code 16 keeps its bit unless the count is
       surely fast, 257 or more), then the middle of its 16 codes. Every count waits 8 settling cycles. From
       start to lock about 1040 REF cycles, about 1300 when the trim lands near a rail (doc/sl_ctrl.md; plan
       1232).
     - Logic bench (`make logic`, no corners): start states at N = 10 to 18 on the tt fit and on fits 15%
       slow and fast or with a 20% wider trim span, targets at band edges (edge cases). blocks, model part:
       lock_us, the worst N from every divider start state on the corner's own fit, five corners. The same
       model routine run on the blocks bench's fits with the final sl_ctrl.
     - * lock routine, final sl_ctrl: 4.26 to 5.19 us at every corner, against 6: tt 4.78, ss_cold 5.19,
         ss_hot 4.26, ff_cold 5.19, ff_hot 5.19 us.
       * signoff sim, blocks, five corners, before af8e322's change to sl_ctrl: 4.78 (tt, N = 14), 5.19
         (ss_cold), 4.26 (ss_hot), 5.19 us (ff_cold); ff_hot 6.89 us (N = 17), missed against 6, the bottom
         bin's trial at 16 codes that af8e322 mends (sealock:spec:lock_time, which signoff/pending does not
         carry: the next blocks run shows whether it must).
       * logic: 0 of 50 cases failed (before af8e322).
   * - R5
     - The lock flag needed 64 cycles while the transistor loop ran 40 to 60, so loop.locked could never be
       1; a 100-cycle run costs over 30 minutes a corner.
     - Medium
     - `locked` is the loop bench's own test: DIV within 10 ps of the sampler's strobe and EARLY both ways
       over the last 16 REF cycles. The run is 28 REF cycles from the tuned code with a +20 ps REF step at
       cycle 8. sl_ctrl's lock detector is 4 windows of 8 cycles and the 64-cycle count. Not built: the
       two-run form; the bench's test does not check that every REF period holds N ring edges, which the
       architecture's definition of locked includes (loop_lock_edges).
     - Loop bench (`sealock-bench loop`, `make loop`), five corners, printing cpu_min_loop and
       cpu_min_bench. `make unit`: test_measure's locked cases.
     - * signoff sim, loop, five corners: locked at every corner; DIV within 3.44 (tt), 3.92 (ss_cold), 2.94
         (ss_hot), 5.39 (ff_cold) and 7.57 ps (ff_hot) of the strobe. 12.4 to 13.6 CPU minutes for the 28
         cycles, 17.0 to 18.6 for the bench (loop_cpu).
       * N ring edges in every REF period: not checked (loop_lock_edges).
   * - R6
     - Bias and DAC-chain noise is frequency noise common to all five stages: one 10 uA device gives about
       4 to 6 ps after injection at ss_hot (estimate), the whole random-jitter budget.
     - High
     - A budget line of its own (1.5 ps). ITRIM is about 100 uA at tt (Imin 83 to 126 uA over the corners);
       VBN is filtered by 32 kohm and 600 fF to VSS, a 5.5 to 6 MHz pole with the trim DAC's gates. The band
       DAC's pass gates are slvt with 4 fins. The noise bench treats noise on VBN, ITRIM, VCP and VCN as
       frequency noise common to all stages, shaped by the corner's beta. The line is not met: the chain's
       noise, mostly the bias filter resistor and the band DAC's VCN device, diode and leg 0, is about four
       times its budget.
     - Noise bench (`sealock-bench noise`; `make plot-noise` at ss_cold), judged at ss_cold and ss_hot.
       `make unit`: test_noise.
     - * signoff sim, noise, ss_cold: 6.58 ps, missed against 4 (ring devices 2.75 ps, bias and DAC chain
         5.97 ps: band DAC 5.10, bias 2.77, trim DAC 1.42); ss_hot: 7.22 ps, missed (2.87; 6.63: 5.52, 3.26,
         1.66) (sealock:spec:random_jitter). Largest chain sources at 10 MHz: the bias filter resistor 31 and
         28%, the band DAC's VCN device 16%, its diode 11 and 10%, its leg 0 10 and 9%.
       * tt: not run since the pass gates changed (the bench is judged at the slow corners).
   * - R7
     - The top of the range is short (5.9 GHz x 0.75 = 4.43 GHz at ss), and the trim span was set in
       current while overlap is judged in frequency, so a ring with g 0.6 leaves gaps.
     - High
     - The band DAC's legs step about 7% a band, covering 1.956 to 5.982 GHz at tt. Spans and overlaps are
       measured in frequency, band by band, through the bias, both DACs and the ring with its loads (L7).
       The g window of 0.83 to 1 gave way to the bound on g's spread (P1); g is printed for every band.
     - blocks, chain part: fmin_ghz, fmax_ghz, overlap_pct and g_b0 to g_b15, five corners.
     - * signoff sim, blocks, five corners: 1.956 to 5.982 GHz, least overlap 1.64% (tt); 1.860 to 5.665
         GHz, 1.45% (ss_cold); 1.973 to 6.040, 2.15% (ss_hot); 1.969 to 5.920, 1.11% (ff_cold); 2.143 to
         6.488, 1.85% (ff_hot): range_low, range_high and band_overlap met. g 0.866 (ss_hot) to 0.973
         (ss_cold).
       * make crossings: ff with rscale = cscale = 1.15 meets thinly at ff_cold, range to 4.526 GHz and
         overlap 1.01% (crossing_ff_passives); ss with 0.85 gives no range at ss_cold or ss_hot, the blocks
         bench fails (crossing_ss_passives); ff_hot at 0.665 V: 2.272 to 6.844 GHz, 1.93%.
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
       fit. The fault bias_filter_cap (tests/faults, sl_bias's filter capacitor a quarter of its value) must
       fail spec:supply_jitter. `make unit`: test_model's ripple cases, test_chain's modulation fit.
     - * signoff sim, supply, five corners: 16.11 ps (S +0.179, beta 0.676) at tt; 13.58 (S -0.149, 0.727)
         ss_cold; 20.56 (S -0.218, 0.661) ss_hot; 38.45 (S +0.514, 0.740, abs(S) / beta 0.70, at the plan's
         bound) ff_cold; 20.60 (S +0.237, 0.644) ff_hot. supply_jitter met, worst 38.45 ps against 50.
       * make crossings: 11.05 to 27.23 ps in its five cases.
       * Fault bias_filter_cap: no signoff fault run recorded here; its patch notes a run at tt and ff_cold,
         S 0.97 and 1.41, 97 and 150 ps against 50.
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
     - * logic: 0 of 50 cases failed, 0 unknown outputs (before af8e322's change to sl_ctrl).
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
       GHz and a 1 us pause, five corners. The fault retain_latch_phase (tests/faults, sl_retain's enable
       latch on the wrong phase) must fail spec:glitch_free. `make review-r10`: blk_retain at 16 phases at
       2.5, 4.0 and 4.5 GHz, tt. `make unit`: test_glitch.
     - * signoff sim, glitch, five corners: 0 runt pulses in 66 cases at every corner; shortest pulse 46.6%
         of the period (ff_hot, 2.5 GHz) and more.
       * make crossings: 0 runt pulses in its five cases.
       * blk_retain at 4 GHz, phase 0, on the static cell, five corners: 0 runts (doc/sl_retain.md).
       * Fault retain_latch_phase: caught by signoff run (spec:glitch_free) in the CI run on a clean clone of
         c1388bc, with the other two faults.
       * The start-up pulse: sl_retain_start_pulse.
   * - R11
     - Range is judged at trims 0 and 255 while loss of lock fires at a rail: at ss, N = 18, the lock code
       sits 3 LSB from 255 and the loop relocks for ever; a target just outside every band never sets fail.
     - High
     - In sl_ctrl a rail counts as loss of lock only while the decisions push past it for LOCKCFG cycles
       (32 after reset); with auto relock two searches are tried, then fail; before the first lock a rail
       push or 511 cycles without lock fail the try. A trim search whose bits 7 to 5 land in the top or
       bottom 32 codes decides bit 4, and one that ends in the top or bottom 16 codes steps the band toward
       that rail and searches once more; at band 15 or 0 a 256-cycle count at the rail decides fail. Not
       shown: that the locked code of every N sits 16 codes from either rail at every corner; the chain part
       prints code_rail_margin at 4 GHz only, and the band search keeps clear of the low rail only
       (search_rail_margin).
     - Logic bench: outside_above and outside_below at 0.3% and 20%, with and without auto relock;
       rail_top_b9. blocks, chain part: code_rail_margin at 4 GHz. blocks, model part: lock at every
       N = 10 to 18 on the corner's fit.
     - * logic: 0 of 50 cases failed (before af8e322).
       * signoff sim, blocks, five corners: code_rail_margin at 4 GHz 81 (tt), 34 (ss_cold), 42 (ss_hot),
         103 (ff_cold), 38 (ff_hot); the model locked every N from every divider start state on each corner's
         fit (lock figures: R4).
       * signoff sim, loop, five corners: tuned to band 10 at trim 80 (tt), 222 (ss_cold), 38 (ss_hot), 104
         (ff_cold); band 9 at trim 35 (ff_hot).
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
     - * logic: 0 of 50 cases failed (before af8e322).
       * signoff sim, glitch, five corners: 0 runt pulses; drift of a stored node over the 1 us pause at most
         0.012 mV (ff_hot).
       * signoff sim, blocks, five corners: the divider part passed (DIV held low through the pause, then a
         SYNC reload); relock 17 cycles at tt, ss_cold, ss_hot and ff_hot and 22 at ff_cold, against the
         stretch row's 12 (model; missed).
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
       32-fin starve devices keep g near 0.89 to 0.94 at tt (sl_fsdac and sl_ring notes). No row judges
       codes_needed against 255: it is printed only (codes_needed_check). The supply share is as R8: not
       built as a share.
     - blocks, chain part, five corners. `make unit`: test_chain "codes needed" cases. S: supply bench
       (R8).
     - * signoff sim, blocks, five corners: codes_needed 230.5 (tt), 240.2 (ss_cold), 242.9 (ss_hot), 223.7
         (ff_cold), 228.5 (ff_hot), all within 255 but not judged (codes_needed_check); g_min to g_max 0.892
         to 0.941 at tt, 0.866 to 0.961 at ss_hot, 0.886 to 0.973 at ss_cold.
   * - P2
     - The plan's bench budgets add to 182 CPU minutes at five corners before faults, about 244 with them,
       past CI's limit on 2 cores; a loop that settles in 30 to 43 cycles must run whole.
     - Medium
     - Supply, glitch and noise are short benches of their own beside blocks; the loop takes the chain's
       code (three short chain runs), corrects it on the whole core in at most three runs, and runs 28 REF
       cycles. Three faults are built, none at the loop bench: lock_count_ignored (logic bench),
       retain_latch_phase (glitch bench) and bias_filter_cap (supply bench, the model-row fault). Not built:
       each bench's share measured with it running alone (every figure so far was taken with other runs on
       the machine: cpu_alone), the layout fault (fault_layout), and a recorded CI total against 180
       minutes.
     - cpu_min printed by every bench (signoff keeps it in each run's command.log); `make test` prints the
       sign-off run's CPU time.
     - * CPU minutes a corner, machine shared: loop 17.0 to 18.6 (12.4 to 13.6 for the 28 cycles), blocks
         5.83 to 6.20, glitch 3.22 to 3.52, noise 2.82 and 2.88 (slow corners), sampler_mm 1.75 to 2.13,
         supply 1.80 to 2.01, buffer_mm 1.88 to 1.98, logic 0.21 once; shares 12, 6, 3, 3, 2, 1.5, 2, 1.
       * Over their shares: loop_cpu, blocks_cpu, sampler_mm_cpu, supply_cpu; glitch at every corner (no row
         of signoff/pending carries it).
       * Arithmetic here: these runs add to about 171 CPU minutes before faults and flow; the two circuit
         faults rerun glitch and supply at five corners, about 26 more, and flow's 8 once.
   * - P3
     - In the two-run form an unfitted divider delay starts the transistor run about 4.5 LSB off its lock
       code, and a lock test made only on the behavioural settling would pass a loop 11 ps off.
     - High
     - The lock test is applied to the transistor run, which is the loop bench's only run: the whole
       transistor loop runs at every corner. The two-run form and its fits (the divider's delay, the
       transfer curve's zero) were not built, and the run is a fixed 28 cycles, not run until the trim holds
       two adjacent codes (loop_settled_run).
     - Loop bench: locked and pull_ps, five corners.
     - * signoff sim, loop, five corners: locked at every corner; pull -1.19 (tt), -2.24 (ss_cold), -0.43
         (ss_hot), -1.43 (ff_cold), +0.76 ps (ff_hot); ss_cold is over the plan's 1.5 ps (loop_pull).
   * - P4
     - The two-run form's settling run injects through the fitted transfer curve, so the comparison would
       test the model against itself; beta fitted within 10% moves the settling time constant by +20 / -17%.
     - Medium
     - The +20 ps step is taken in the transistor run (cycle 8). The loop bench then runs the model's step
       from the same code on its own step fit (seven injections about the transfer curve's zero on the
       whole core at the tuned code) and compares the two decays (fit_decay, compare_step): settle_err_pct
       and peak_err_pct are magnitudes, the signed errors printed beside them. A comparison that cannot be
       made prints its reason and leaves both unprinted, so only their rows fail. beta is the step fit's
       slope at its zero; no 2% fit tolerance is checked.
     - Rows step_settling and step_peak (loop bench, five corners). `make unit`: test_model's decay fit
       and "step comparison: +20% settling, +10% peak".
     - * signoff sim, loop, step_settling: 5.8% (tt), 12.9% (ss_hot), 18.1% (ff_hot) against 20; ff_cold
         27.7%, missed, the model faster; ss_cold no value, the transistor run's decay fit fails ("the error
         leaves 15% of its peak within one cycle") (sealock:spec:step_settling).
       * signoff sim, loop, step_peak: 1.3% (tt), 11.5% (ss_hot), 12.9% (ff_cold), 3.1% (ff_hot); ss_cold no
         value, as above (sealock:spec:step_peak). What it measures: case 6.
   * - P5
     - The plan gave theta +-2 ps in all and the sampler another +-2 ps, leaving nothing for the REF
       buffer, the replica flop and the injector replica (7 ps in the first loop); at beta 0.8 a 2 ps theta
       is already 1.6 ps of pull.
     - High
     - sl_sampler delays D and its complement equally (an always-on pass gate beside the inverter), with
       full precharge, buffered latch inputs and an always-on NMOS between the strong-arm's drains (Ns12), so
       a D edge under a raised strobe leaves no node floating; Ns12 moved the balance on blk_sampler by about
       -1.2 ps at tt. REFB's starved stage and two inverters are split so that the injected edge holds still
       where the sampler balances. The blocks bench prints the sampler's balance (DIV against its strobe),
       the path skew and an estimate of the pull; none is judged against the plan's split. Not built: the
       runs at N = 10 and 18 (align_n10_n18). Open: the balance's dependence on the time since the last
       decision, not measured since Ns12 went in (sl_sampler_memory).
     - blocks, alignment part: sampler_balance_ps, path_skew_ps, pull_estimate_ps, five corners. Loop
       bench: pull_ps, five corners. `make unit`: test_align.
     - * signoff sim, blocks, five corners: sampler balance -1.02 (tt), -1.02 (ss_cold), -1.84 (ss_hot),
         -1.01 (ff_cold), -1.44 ps (ff_hot), all outside the plan's +-1; path skew -0.76, -5.34, +0.62,
         -1.03, +3.46 ps, outside +-0.8 at ss_cold, ff_cold and ff_hot (no row of signoff/pending carries
         either); pull estimate -1.21, -4.19, -0.69, -1.53, +1.32 ps.
       * signoff sim, loop, five corners: pull -1.19 (tt), -2.24 (ss_cold, over 1.5: loop_pull), -0.43
         (ss_hot), -1.43 (ff_cold), +0.76 ps (ff_hot).
       * signoff sim, sampler_mm, five corners: the nominal sampler's dependence on its last decision 0.007
         to 0.021 ps (sl_sampler_memory).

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
     - sampler_mm runs at all five corners (since the always-on drain device Ns12) and judges the offset,
       abs mean + 3 sigma over 30 seeds, against 15 ps. It prints dj_with_offset_ps, a recorded DJ plus 0.68
       x the offset, and dj_with_offset_fits at tt, ss_hot and ff_hot only, and does not fail on it; its
       recorded DJ (3.46 ps tt, 2.72 ss_hot, 5.51 ff_hot) are the first locked loop's, not those of the corners' loop. Not
       done as planned (sampler_offset_in_dj).
     - sampler_mm (`sealock-bench sampler_mm`, `make mismatch`), five corners.
     - * signoff sim, sampler_mm, five corners: offset 1.75 (tt), 1.85 (ss_cold), 2.92 (ss_hot), 1.16
         (ff_cold), 1.89 ps (ff_hot); sampler_offset met, worst 2.92 ps against 15. dj_with_offset 4.65 (tt),
         4.71 (ss_hot), 6.80 ps (ff_hot, does not fit 6); not formed at ss_cold and ff_cold.
       * Arithmetic here, the corners' loop DJ plus the loop's beta x the offset: 5.10 (tt), 3.45 (ss_cold),
         6.19 (ss_hot), 5.44 (ff_cold), 7.40 ps (ff_hot) against 6 (sampler_offset_in_dj).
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
       0, which keeps about 16 codes from the low rail, and a band whose 64-cycle count equals the target is
       recounted over 256 cycles. The trim search stops at a 32-code bin clear of both rails, so a target
       within 32 codes of a rail costs one 256-cycle count more, not a second search; at code 16 the trial
       keeps its bit unless the count is surely fast. The upper rail is not checked in the band search: a
       target in a band's top 16 codes still ends the trim search there, and the second search one band up
       follows (search_rail_margin).
     - Logic bench: the edge cases at band edges and the start states. blocks, model part: lock_us, five
       corners.
     - * logic: 0 of 50 cases failed (before af8e322).
       * lock routine, final sl_ctrl: 4.26 to 5.19 us at every corner (R4).
       * signoff sim, blocks, before af8e322: ff_hot 6.89 us, missed (R4).
   * - 6
     - The step-peak comparison takes the largest phase error, which is the applied 20 ps step in both the
       model and the transistors, so it cannot see a wrong tracking gain.
     - Medium
     - The loop bench runs the model's step and compares its peak with the transistor run's (P4), but
       fit_decay's peak is still the largest deviation from the settled value from the step on, which is the
       applied step in both runs (test_model checks that definition), so the comparison still cannot see a
       wrong tracking gain. Open (step_peak_definition).
     - Row step_peak (loop bench, five corners).
     - * signoff sim, loop, five corners: the transistor run's peak -21.8 (tt), -17.0 (ss_cold), -20.2
         (ss_hot), -27.4 (ff_cold), -25.3 ps (ff_hot) after the 20 ps step, the model's -22.0, none, -17.9,
         -23.9, -24.5 ps: the applied step in both; peak_err_pct as P4 (sealock:spec:step_peak at ss_cold,
         step_peak_definition).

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
     - * signoff sim, blocks, five corners: largest kick 1.85 (tt), 1.40 (ss_cold), 1.82 (ss_hot), 1.89
         (ff_cold) ps, 0.15 to 1.85 ps at tt; ff_hot 2.48 ps (128 to 127), over the architecture's 2
         (chain_kick).
   * - L2
     - The sampler balanced about 17 ps from the injection's zero, so every period was pulled -11.8 ps and
       the 10 ps lock window was missed.
     - High
     - REFB, the sampler's and divider's clock, is delayed in sl_inj by a stage starved from VCN (10 fins)
       and two inverters, so the strobe follows the ring's stage delay over the bands. sl_sampler delays D
       and its complement equally, precharges every node of its stack and holds an always-on NMOS between
       its strong-arm's drains (Ns12). See P5 for the split.
     - Loop bench: pull_ps, five corners. blocks, alignment part: sampler_balance_ps (what the review
       called the sampler bench's balance), five corners.
     - * signoff sim, loop, five corners: pull -1.19 (tt), -0.43 (ss_hot), -1.43 (ff_cold), +0.76 ps
         (ff_hot); ss_cold -2.24 ps, over 1.5 (loop_pull).
       * signoff sim, blocks, five corners: balance -1.01 to -1.84 ps (P5).
       * The balance's memory: sl_sampler_memory.
   * - L3
     - Pull-in at one LSB a cycle overshot about 5 codes and the 8-count accumulator walked back too slowly:
       over 40 cycles to settle.
     - Medium
     - sl_ctrl pulls in one LSB every two cycles, backs off one LSB at the first reversal, then steps after
       four net decisions of one sign, and pulses SYNC again every 16 equal decisions while acquiring. The
       loop model exists and runs pull-ins from -16, -8, +8 and +16 codes off, but only on the recorded tt
       fit (`sealock-bench model`, `make model-plots`; model_pullin_corners); the blocks bench runs only
       lock and relock on each corner's fit.
     - `make model-plots` (tt fit). Logic bench: resume_offset_m12 and resume_offset_p12. Loop bench:
       settling of the transistor loop, five corners.
     - * Model on the tt fit: 21 to 39 cycles without overshoot (doc/sl_ctrl.md).
       * signoff sim, loop, five corners: locked within the 28 cycles; the step's settling against the
         model as P4.
       * Pull-in on each corner's fit: not run (model_pullin_corners).
   * - L4
     - At ss_cold and ff_cold the operating point of the loop and tuning runs failed at inner stack nodes
       of sl_div: no cold figure existed.
     - High
     - sl_div holds every count bit at one in reset and gives each node between two off devices its own
       reset device; sl_retain is static. No element was added inside a cell for the simulator. The loop
       bench's tuning and loop decks hold the nets that no device defines with the core held (sl_retain's p1
       and d4; with injection off sl_inj's gate_mid, gate_low, window_source, down_high, down_middle and
       up_source) at 0 V by `.ic` for the operating point only (held_start in tune.cpp), and loop.sp,
       loop_tune.sp and glitch.sp put 10 Gohm on every node (`.options rshunt=1e10`), as the noise decks
       do. Not mended: sl_inj's inner nets have no path to a rail with EN low (sl_inj_cold), and the
       alignment ring deck's operating point at ss_cold is marginal (align_cold_op).
     - `make div-reset` (five corners, N = 10 to 18); blocks, divider part; loop and glitch benches at
       ss_cold and ff_cold; noise bench at ss_cold.
     - * signoff sim, loop, ss_cold and ff_cold: tuned and locked (DJ 2.11 and 4.59 ps).
       * signoff sim, glitch, ss_cold and ff_cold: 0 runt pulses.
       * signoff sim, noise, ss_cold: ran, 6.58 ps (R6).
       * signoff sim, blocks, ss_cold and ff_cold: the bench ran whole, the divider part among its parts.
   * - L5
     - The loop bench cost 45.5 CPU minutes at tt under CI's load; five corners and the other benches pass
       CI's 120 minutes on 2 cores.
     - Medium
     - Tuning runs on the bias, DAC and ring chain (three short runs), corrected on the whole core in at
       most three runs; the transistor loop runs 28 REF cycles, then the model's step. Not built: running
       until settled where that fits in 30 CPU minutes (loop_settled_run), the two-run form, and shares
       measured alone (P2, cpu_alone).
     - cpu_min_loop and cpu_min_bench printed by the loop bench; `make test` prints the sign-off run's CPU
       time.
     - * signoff sim, loop, five corners: 12.4 to 13.6 CPU minutes for the 28 cycles, 17.0 to 18.6 for
         the bench (tt 13.6 and 18.3), machine shared, against the architecture's 12 (loop_cpu).
       * CI's total: not recorded here (a CI run is in progress).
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
     - * signoff sim, glitch, five corners: 0 runt pulses; largest drift of a stored node over the 1 us
         pause 0.012 mV (ff_hot), 0.0004 mV at tt.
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
     - Missed: 451 (loop_devices).
   * - DIV about 50% duty
     - The divider part prints div_duty_dev_*_pct and fails beyond 50 / N + 2%.
   * - The logic's power from the flow added to the loop's
     - Not yet: sl_ctrl has not been through the flow (flow, sealock:spec:flow_setup).
   * - Settling compared as a fitted decay time
     - Wired in the loop bench (P4): met at tt, ss_hot and ff_hot, missed at ff_cold, no value at ss_cold
       (sealock:spec:step_settling).
   * - Lock budget counts ring reset and DAC settling
     - The model's lock time runs the whole sequence from reset (R4).
   * - Duty split 1.5% + 2.5%
     - signoff sim, loop, five corners: 50.68 (ss_hot) to 51.82% (ff_cold), 51.37% at tt. signoff sim,
       buffer_mm, five corners: 49.44 to 54.06% (ff_cold), within 45 to 55 (tt 49.86 to 53.29%).
   * - theta and DJ at N = 10 and 18 as well as 16
     - Not run (R2, align_n10_n18).
   * - Counts read with a tolerance of 1
     - The lock and loss-of-lock count passes 63 to 65 of 64.
   * - RETAIN on tracking steps only with CTRL.RETAIN_TRACK
     - Built; logic bench cases retain_track_on and retain_track_off.

Review of the corners and of the plan after it (C1 to C11, Q1 to Q5)
--------------------------------------------------------------------

C5 (the mismatch benches on the real chain) is built for buffer_mm only; glitch is in signoff/pending
(mismatch_real_chain). The rows below are the parts built. "Figures" quote the CI run on a clean clone of 115fcd6; every figure is
schematic except where the bench is the model (lock, relock, the long run) or the estimate (random jitter).

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 26 20 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Figures
   * - C1
     - SPE and the lock window were taken as DIV minus the sampler's internal strobe, one flop delay after REFB, so the
       row could not fail; on the plan's definition DIV sat 16 to 21 ps after REFB at tt, ss_cold and ss_hot.
     - High
     - sl_sampler balances at equal arrival of CLK and D (its flop and CKDIV-buffer replicas removed; an slvt strobe
       pass gate with rvt D drivers). REFB is built in sl_inj as a copy of DIV's path from the injection
       instant: the replica and pull-down gate, a copy of NINJ's fall, a quarter of the ring stage to n4 (CKDIV
       now comes from n4), and full copies of the tap, the CKDIV buffer, sl_div's clock load and output flop.
       The quarter stage's pmos starve, which sets the edge REFB follows, is 13 fins where a true quarter has 8
       (nmos 12), set on the whole loop at all five corners, because the injected NINJ edge reaches DIV about 4
       ps sooner than the free edge the alignment part measures and the copy's inverter gate loads (taken for
       the ss_hot operating point) carry their Miller load; at 10 and 12 fins the loop failed to lock at three
       and at one corner (doc/failures.md).
     - Loop bench: spe_ps and spe_signed_ps (DIV minus REFB at the sampler's ports, printed locked or not),
       insertion_ps, locked, five corners. `make unit`: test_loop, DIV 17 ps after REFB on the strobe reads 17
       ps.
     - * the CI run on a clean clone of 115fcd6, loop: spe_ps 0.484 (tt), 0.066 (ss_cold), 0.285 (ss_hot), 0.269
         (ff_cold), 0.54 (ff_hot) ps; spe_signed_ps 0.484 (tt), 0.066 (ss_cold), -0.285 (ss_hot), 0.269
         (ff_cold), 0.54 (ff_hot); insertion_ps 103 (tt), 117 (ss_cold), 114 (ss_hot), 94.1 (ff_cold), 92.7
         (ff_hot); locked 1 (tt), 1 (ss_cold), 1 (ss_hot), 1 (ff_cold), 1 (ff_hot)
   * - C2
     - Random jitter 6.58 ps at ss_cold and 7.22 at ss_hot against 4; injection corrects phase but not frequency, so
       the bias and DAC chain's noise passed as y T / beta.
     - High
     - sl_fsdac feeds each starve line through 16 kohm with 15 pF on the line (a pole of 0.66 MHz at tt, 0.5 MHz at the
       slow corners), the capacitors switched at their rail plates and engaged along a 32 us ramp, and a
       transmission-gate bypass on FILT through the searches and pull-in. The injector's starved stages take the
       filtered lines. The ring itself is unchanged.
     - noise bench at ss_cold and ss_hot: rj_ps with rj_ring_ps, rj_chain_ps, rj_filter_ps, fom_db. `make unit`:
       test_noise's kT/C share.
     - * the CI run on a clean clone of 115fcd6, noise: rj_ps 2.87 (ss_cold), 2.97 (ss_hot) ps; ring 2.74 (ss_cold), 2.85
         (ss_hot); chain 0.399 (ss_cold), 0.434 (ss_hot); filter 0.736 (ss_cold), 0.727 (ss_hot); fom_db -237
         (ss_cold), -236 (ss_hot)
       * the CI run on a clean clone of 115fcd6, supply: sij_pp_ps 1.66 (tt), 9.72 (ss_cold), 19.1 (ss_hot), 17.7
         (ff_cold), 12.1 (ff_hot) ps; blocks: lock_us 5.19 (tt), 4.39 (ss_cold), 5.19 (ss_hot), 5.19 (ff_cold),
         7.88 (ff_hot) us
   * - C3
     - DJ 6.18 ps at ff_hot; nominal DJ plus beta times the sampler's 3-sigma offset 7.40 ps at ff_hot and 6.19 at
       ss_hot; every trim step reached the ring within one REF period.
     - High
     - With the filter in, a trim step ramps in over the filter's time constant, and tracking steps at most once in 80
       cycles. Nominal DJ is the loop's dj_pp_ps; the sampler's offset comes from sampler_mm.
     - Loop bench dj_pp_ps at every corner; sampler_mm offset_ps; blocks bench's model part model_dj_pp_ps.
     - * the CI run on a clean clone of 115fcd6, loop: dj_pp_ps 2.83 (tt), 2.56 (ss_cold), 2.95 (ss_hot), 1.79 (ff_cold),
         1.93 (ff_hot) ps (printed only when locked); pull_ps -2.08 (tt), -0.359 (ss_cold), -2.98 (ss_hot),
         -2.75 (ff_cold), -4.29 (ff_hot)
       * the CI run on a clean clone of 115fcd6, sampler_mm: offset_ps 2.18 (tt), 2.89 (ss_cold), 1.95 (ss_hot), 1.78
         (ff_cold), 1.36 (ff_hot) ps; blocks: model_dj_pp_ps 0.789 (tt), 1.48 (ss_cold), 2.41 (ss_hot), 1.48
         (ff_cold), 1.21 (ff_hot)
   * - C4
     - With CTRL.RELOCK clear, a loss of lock or of REF while tracking left sl_ctrl in TRACK with acquiring cleared,
       so SYNC was never pulsed again and DIV could sit a ring period from REFB.
     - High
     - A loss of lock or of REF while tracking always relocks from the held codes (injection settle, SYNC,
       acquisition); CTRL.auto_relock only adds up to two full searches after a failed acquisition. The datasheet's
       register map and Automatic relock section say what each setting does.
     - Logic bench: ref_stop_20_* from every divider start state with auto relock set and clear at N = 16 and clear
       at N = 10 and 18, ref_stop_2_*, and the forced one-period divider slips div_slip_* (ahead and behind, N = 10,
       16, 18, auto relock set and clear).
     - * logic bench at d8f686c (tt fit): every REF-stop case relocked 79 cycles after REF returned, LOL seen; a slip
         relocks 77 cycles after its LOL. The slips behind are listed misses for C9's 32 cycles
         (tests/cases/logic_misses.txt).
   * - C5
     - buffer_mm and glitch bias the ring from ideal VCP and VCN sources, and the mismatch list leaves out sl_fsdac.
     - Medium
     - buffer_mm: sl_fsdac is in the mismatch list with sl_ring and sl_retain; each seed's ring runs on VCP and
       VCN at its own chain's operating point (sl_bias, sl_trimdac and the seed's sl_fsdac, buffer_mm_bias.sp) at
       the nominal chain's 4 GHz code. The chain's dynamic response is not in the ring's transient (sources at that
       operating point): with the whole chain in the transient the duties at tt agreed within 0.04% at 1.7 times
       the CPU, and the deck found no operating point at ss_cold, ss_hot and ff_cold (doc/failures.md). glitch:
       not built, still on the ideal bias sweep (signoff/pending, mismatch_real_chain).
     - buffer_mm duty_pct of every seed at every corner; glitch runt_pulses on the real chain: not run.
     - * buffer_mm, signoff sim at each corner on c1388bc with this change (uncommitted tree), and the same figures
         in the CI run on a clean clone of 59fffeb: duty 49.40 to 53.05%
         (tt), 49.21 to 53.57 (ss_cold), 48.97 to 51.87 (ss_hot), 49.58 to 53.89 (ff_cold), 49.57 to 52.55%
         (ff_hot), within 45 to 55; without sl_fsdac's mismatch (CI run on a clean clone of c1388bc) the worst was
         52.92% (ff_cold), so the band DAC's mismatch adds about 1% at 3 sigma, as C5 estimated.
   * - C6
     - The step comparison's peak was the applied 20 ps in both runs, so it could not see a wrong beta or tracking
       gain; settling missed at ff_cold and had no value at ss_cold, and the README printed both rows from bench
       logs.
     - Medium
     - fit_decay fits a settled value and a decaying exponential over 8 cycles from the second REF edge after the step,
       and takes the peak from that edge on. The README and datasheet tables come only from the sign-off's
       values.csv (doc/gen/corner_table.cpp no longer reads bench logs).
     - `make unit`: test_model's comparison cases (beta times 0.8 moves both errors past 20% at both signs; half the
       tracking gain at one sign); loop bench settle_err_pct and peak_err_pct at every corner.
     - * the CI run on a clean clone of 115fcd6, loop: settle_err_pct 31.6 (tt), 51.4 (ss_cold), 279 (ss_hot), 117
         (ff_cold), 141 (ff_hot); peak_err_pct 23.7 (tt), 25.4 (ss_cold), 50.8 (ss_hot), 42.7 (ff_cold), 20.3
         (ff_hot)
   * - C7
     - The cold operating points were mended in the benches (.ic holds of the divider's and retain gate's nets, a 10
       Gohm shunt on the loop, tuning, glitch and noise decks) while sl_inj (EN low), sl_retain and the ring's pause
       latch left nets between off devices.
     - Medium
     - One-fin ties, off in the running state, in sl_inj (gate_low, down_high, window_source, up_source with EN low),
       sl_retain (p1, d4) and the ring's pause latch (x, y); the decks and the driver carry no rshunt and no .ic hold. A tie on k5, which floats only while the ring runs, came out: with it the noise chain deck's operating point failed at ss_hot; without the y tie the loop's tuning and the ISF decks failed at ss_cold (signoff/pending, cell_operating_points). The alignment deck, also the supply and noise benches' beta run, carries a 1 Tohm shunt since 3e4afda: at ss_cold an N = 10 tune run found no operating point, singular at sl_fsdac's gates g5 and g6, which are held only through pass gates (signoff/pending, cell_operating_points).
     - Every bench at every corner in CI solves its operating points with no hold and no shunt; the loop bench at
       five corners.
     - * signoff sim loop at 1e1fe6e (with the k5 tie): locked 1 at all five corners, DJ 2.14 to 2.77 ps, SPE 0.21
         to 0.55 ps, duty 50.49 to 51.63%.
       * CI run on a clean clone of c1388bc (without the k5 tie): every bench solved its operating points at every
         corner, loop locked 1 at all five, DJ 2.15 to 2.80 ps, SPE 0.21 to 0.56 ps, duty 50.49 to 51.63%.
       * The glitch deck starts its operating point from gmin stepping (`.option noopiter`, a solver setting, no hold
         and no shunt): with the planted retain_latch_phase patch its deck had found none at ss_cold (CI runs on clean
         clones of 333c937 and 5b71b54); in the run on c1388bc the fault was caught.
   * - C8
     - CI took 173.6 CPU minutes with three faults, the loop bench 13 to 14 a corner; the flow and a fourth fault would
       leave a 2-core machine near CI's 120 minutes.
     - Medium
     - The loop bench runs 22 REF cycles with both steps in one transient, tuning runs of 8 periods and only the read
       vectors saved; make test prints ci_cpu_min. Later cuts, each checked on its bench's own figures
       (doc/failures.md): the held-off injector's load in the chain runs and the 2 ps alignment step with shorter
       alignment runs (blocks), 1.5 ps glitch rings, thinner sampler_mm pacing, shorter buffer_mm duty runs, packed
       noise kicks, a shorter supply ripple fit, a shorter first tuning run and an -O0 logic build (loop). Not met on
       a machine of 2.0 GHz (signoff/pending, ci_cpu).
     - cpu_min_bench of every bench; ci_cpu_min printed by make test.
     - * the CI run on a clean clone of 115fcd6: loop cpu_min_bench 10.5 (tt), 10.6 (ss_cold), 10.1 (ss_hot), 10.8
         (ff_cold), 10.7 (ff_hot); blocks cpu_min 10.1 (tt), 11.9 (ss_cold), 10.5 (ss_hot), 10.7 (ff_cold), 10.5
         (ff_hot); supply cpu_min 2.79 (tt), 3.02 (ss_cold), 2.83 (ss_hot), 2.9 (ff_cold), 2.71 (ff_hot) (five
         corners sharing eight cores, not alone)
       * the CI run on a clean clone of 61c9732 (eight cores at 2.0 GHz): ci_cpu_min 283.1 against 175; loop
         cpu_min_bench 19.6 (tt) to 20.4 (ff_cold), of which the closed-loop transient 15.2 to 16.1; blocks 13.5 to
         16.1; supply 3.8 to 5.1; glitch 2.95 to 4.85; sampler_mm 1.82 to 2.62; buffer_mm 1.86 to 2.17; noise 5.29
         (ss_cold) and 5.22 (ss_hot)
   * - C9
     - The injection held only about 0.35% of frequency error while the chain's low-frequency S was about -0.5: a 20 mV
       supply step in the tt loop broke lock with nothing flagged.
     - High
     - A 10 kohm share resistor on ITRIM makes part of the starve current follow VDD (the trim DAC's minimum and dump
       legs cut by the same share, its bit resistors 7% lower), and a 1.5 pF split from each filtered line to
       the other rail matches it above the pole. The injector was not widened (four attempts, not kept:
       doc/failures.md), so the hold range is as measured below. Loss of lock with the filter in is judged on
       the DIV count and a phase window (a fourth tracking step the same way).
     - supply bench: s_vdd_dc, s_vdd_20mhz, s_vdd_1mhz, sij_pp_ps at every corner; blocks bench: hold_ps_early and
       hold_ps_late at N = 16; `make hold` at N = 10, 16 and 18 (doc/hold_range.md); logic bench's ref_step
       cases.
     - * the CI run on a clean clone of 115fcd6, supply: s_vdd_dc -0.0747 (tt), -0.0727 (ss_cold), -0.222 (ss_hot), 0.144
         (ff_cold), -0.103 (ff_hot); s_vdd_20mhz -0.0218 (tt), 0.129 (ss_cold), -0.232 (ss_hot), 0.258
         (ff_cold), -0.161 (ff_hot); s_vdd_1mhz -0.0431 (tt), 0.119 (ss_cold), -0.23 (ss_hot), 0.217 (ff_cold),
         -0.136 (ff_hot)
       * the CI run on a clean clone of 115fcd6, blocks: hold_ps_early 62.4 (tt), 67 (ss_cold), 70.2 (ss_hot), 16.8
         (ff_cold), 12.8 (ff_hot); hold_ps_late 35.9 (tt), 37.3 (ss_cold), 35.2 (ss_hot), 38.6 (ff_cold), 35.4
         (ff_hot) at N = 16, up to the curve's first turn
       * blocks bench's supply-step part and the model's +-20 mV steps in lock (01f3da7, ss_cold and ff_cold;
         6f51243, tt and ss_hot): no slip; the phase window then raises a false LOL 344 to 536 cycles after the
         step and the loop relocks 32 to 88 cycles later (signoff/pending, supply_step_false_lol); `make
         supply-step` at tt, +-20 mV: the ring held, DIV within 9 ps of REFB (doc/bringup.md); logic case
         supply_step (-20 mV through S -0.5): slip 9 cycles after the step, LOL 2 cycles after the slip
   * - C10
     - The loop was checked only at N = 16; at N = 10 the tuned code left it 12.5 ps off balance, and no bench
       measured the alignment at N = 10 or 18.
     - High
     - The blocks bench's alignment part measures theta, beta, the pull estimate and the path skew at N = 10, 16 and
       18 at every corner and prints the worst; two rows hold the worst pull within 1.5 ps and the worst skew within
       0.8 ps (both missed, at N = 10, signoff/pending). The loop bench takes N (`make loop N=10`, `N=18`).
     - Blocks bench: align_pull_worst_ps and align_path_skew_worst_ps (rows align_pull_every_n and
       align_path_skew_every_n), n10_*, n16_*, n18_* figures; `make loop N=10` and `N=18` at tt (doc/bringup.md).
     - * blocks bench at c47145f (one corner at a time): worst pull -6.29 (tt), -4.54 (ss_cold), -7.98 ps (ff_hot);
         worst skew -8.68, -6.74, -10.93 ps, each at N = 10.
       * make loop at tt (b63c03f): N = 10 locked, pull -6.46 ps,
         DJ 1.24 ps; N = 18 locked, pull -1.65 ps, DJ 2.08 ps.
   * - C11
     - With the step reversed (-20 ps) the comparison gave 175%: the loop's own fit measured the curve over only -13 to
       +23 ps about its zero, and each decay fit rested on two points.
     - Medium
     - The loop's own transfer curve is placed out to +-46 ps (outer points last), and both steps run in one transient
       against one model run of the same schedule; each step's figures print with _p20 and _m20, and the rows
       take the worse.
     - Loop bench at every corner; `make unit`: test_model, both steps of the full fit repeat on the step fit with
       errors 0, a second step twice as deep is the worse figure.
     - * the CI run on a clean clone of 115fcd6, loop: settle_err_pct_p20 31.6 (tt), 51.4 (ss_cold), 279 (ss_hot), 117
         (ff_cold), 141 (ff_hot); settle_err_pct_m20 23.2 (tt), 20.7 (ss_cold), 33.8 (ss_hot), 3.67 (ff_cold),
         3.84 (ff_hot); peak_err_pct_p20 23.7 (tt), 15.7 (ss_cold), 50.8 (ss_hot), 42.7 (ff_cold), 20.3
         (ff_hot); peak_err_pct_m20 7.61 (tt), 25.4 (ss_cold), 13.7 (ss_hot), 2.35 (ff_cold), 8.59 (ff_hot)
   * - Q1
     - The landed bang-bang tracking acting through a 40-cycle pole falls into a +-6 code limit cycle, and runs of 32
       equal decisions (the loss-of-lock test) occur every 1.3 to 130 us.
     - High
     - sl_ctrl tracks in three modes: pull-in and settling with the filter bypassed, then, from lock, windows of 64
       decisions after a 128-cycle wait, 52 of one sign to step (a drifting mode steps every 80 cycles after two
       steps the same way). Loss of lock with the filter in is the DIV count or a fourth step asked the same
       way; 32 equal decisions count only with the filter out. The model carries the filter's pole
       (starve_tau_ns) and FILT.
     - blocks bench's model part at every corner: model_long_lol and model_long_trim_span over 100,000 cycles with
       noise, lock_us; logic bench (filtered step spacing checked every cycle of every case).
     - * the CI run on a clean clone of 115fcd6, blocks: model_long_lol 0 (tt), 0 (ss_cold), 0 (ss_hot), 0 (ff_cold), 0
         (ff_hot); model_long_trim_span 1 (tt), 1 (ss_cold), 1 (ss_hot), 1 (ff_cold), 1 (ff_hot) codes; lock_us
         5.19 (tt), 4.39 (ss_cold), 5.19 (ss_hot), 5.19 (ff_cold), 7.88 (ff_hot); relock_cycles 17 (tt), 17
         (ss_cold), 17 (ss_hot), 17 (ff_cold), 17 (ff_hot)
   * - Q2
     - The random-jitter totals left out the filter's own kT/C, 8.6 ps at 200 fF and 3.8 at 1 pF at ss_cold.
     - High
     - 15 pF a line (10 pF at 1 MHz left ss_hot at 3.09 ps); the plate switches are rvt at full gate drive, about 23
       ohm.
     - noise bench: rj_filter_ps from .noise and rj_filter_ktc_estimate_ps in closed form.
     - * the CI run on a clean clone of 115fcd6, noise: rj_filter_ps 0.736 (ss_cold), 0.727 (ss_hot);
         rj_filter_ktc_estimate_ps 0.688 (ss_cold), 0.667 (ss_hot)
   * - Q3
     - A pull never moves an edge past the injection instant, so the landed injector held about 0.44% early and 0.35%
       late.
     - High
     - Not mended: the injector's pull-up and window are unchanged after four attempts (a stronger pull-up, and its
       gate on the REF pin: 37.4 ps early at ff_hot, N = 16, but the loop then no longer locked at every corner;
       doc/failures.md). The hold is taken outward from the curve's zero up to its first turn (a side that never
       turns short of 100 ps is a lower bound); the early side misses at ff_cold and ff_hot (signoff/pending,
       hold_range; doc/hold_range.md).
     - blocks bench alignment part: hold_ps_early, hold_ps_late at N = 16, every corner; `make hold` at N = 10, 16 and
       18 (doc/hold_range.md); `make unit`: test_align's hold cases (a curve that turns, a side that stays
       open).
     - * the CI run on a clean clone of 115fcd6, blocks: hold_ps_early 62.4 (tt), 67 (ss_cold), 70.2 (ss_hot), 16.8
         (ff_cold), 12.8 (ff_hot); hold_ps_late 35.9 (tt), 37.3 (ss_cold), 35.2 (ss_hot), 38.6 (ff_cold), 35.4
         (ff_hot) at N = 16; 24 ps asked each side (hold_range); N = 10 and 18 in doc/hold_range.md (make hold)
   * - Q4
     - No way of C1's fitted the paths' +-0.8 ps share: the divider's delay runs 20 to 33 ps over the corners.
     - High
     - REFB is a copy of each element on DIV's path (C1).
     - blocks bench alignment part: path_skew_ps at N = 10, 16 and 18 and sampler_balance_ps, every corner; loop bench
       spe_signed_ps and pull_ps.
     - * the CI run on a clean clone of 115fcd6, blocks: path_skew_ps at N = 16 -5.39 (tt), -3.63 (ss_cold), -5.34
         (ss_hot), -5.78 (ff_cold), -6.94 (ff_hot); N = 10 -8.67 (tt), -6.73 (ss_cold), -9.77 (ss_hot), -8.79
         (ff_cold), -11 (ff_hot); N = 18 -4.59 (tt), -2.95 (ss_cold), -4.35 (ss_hot), -5.09 (ff_cold), -6.05
         (ff_hot); sampler_balance_ps 0.604 (tt), 1 (ss_cold), -0.189 (ss_hot), 0.596 (ff_cold), 0.202 (ff_hot);
         the part's NINJ to DIV is a free edge's (align_injected_edge)
       * the CI run on a clean clone of 115fcd6, loop: pull_ps -2.08 (tt), -0.359 (ss_cold), -2.98 (ss_hot), -2.75
         (ff_cold), -4.29 (ff_hot)
   * - Q5
     - The plan's shares came to about 164 CPU minutes with faults; the loop bench cost 0.37 to 0.40 CPU minutes a REF
       cycle.
     - Medium
     - As C8; the three N of the alignment part run as three transients, not one.
     - ci_cpu_min from make test; each bench's cpu_min.
     - * the CI run on a clean clone of 115fcd6: see C8; the CI total is in signoff/pending (ci_cpu)
