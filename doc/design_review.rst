Design review
=============

The plan was reviewed twice by reading only, before any circuit was simulated. The first round's findings
R1 to R12 are tracked with their tests in the review table (doc/review.md). The second round found the six
cases below. Each was checked against the plan and the design as it stands; the column "covered by" names the
run or the pending row that carries it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SYNC leaves the logic on REF's falling edge, 8 ring periods after the injected edge at N = 16 but 8.5 at
       N = 17, so a divider that reloads on the first ring edge after SYNC can settle whole ring periods away
       from REFB and never lock.
     - High
     - sl_div takes REFB as an input. SYNC only arms the reload, which happens on the first falling CK edge
       after REFB's next rise, so DIV's next rise is N ring periods after the edge that met REFB.
     - The divider bench sweeps REFB over 8 phases of the CK period at N = 16, each from another start state;
       in the transistor loop the divider leaves reset unaligned and is aligned only through SYNC.
   * - 2
     - With CKDIV taken from NINJ, the sampler compares the edge that the injection has already moved, so a
       4 ps sampler offset can balance a ring that drifts 16 ps each period.
     - High
     - CKDIV is taken from n2, the stage before NINJ (n3), and the injection instant is REFB plus a replica of
       one starved stage, so DIV's edge is fixed before the pull.
     - The transistor loop (DIV against the sampler's clock) and the injector's phase-transfer bench.
   * - 3
     - Tracking balances the sampler, so an untrimmed sampler offset pulls every injection by beta times the
       offset. The plan's DJ budget counts theta only.
     - Medium
     - The DJ budget carries beta x offset: 0.8 x 1.2 ps fits. sampler_mm is to fail when nominal DJ plus that
       term exceeds the specification's 6 ps.
     - Not built yet: signoff/pending, sampler_offset_in_dj.
   * - 4
     - No bench checks the trim DAC's mismatch; a 3-sigma step of several LSB at the major code transition
       would add about 13 ps of deterministic jitter.
     - High
     - sl_trimdac's legs are degenerated copies of the bias unit; the size estimate gives 0.8 LSB at 3 sigma at
       code 127 to 128. A 30-seed run at the major transitions is to hold it within 1 LSB.
     - Not built yet: signoff/pending, trimdac_mismatch.
   * - 5
     - A target 0.39 to 0.64% above a band's trim-0 frequency ends the trim search within 16 codes of the rail,
       so a second search pushes lock time to 7.2 us.
     - Medium
     - The last band decision is to be taken at a trim code that leaves 16 codes plus the count's resolution,
       with the upper rail checked too, so that no target in range needs a second search.
     - Not built yet (the searches come with the full sequencer): signoff/pending, search_rail_margin.
   * - 6
     - The step-peak comparison takes the largest phase error, which is the applied 20 ps step in both the
       model and the transistors, so it cannot see a wrong tracking gain.
     - Medium
     - Peak is to be the largest phase error of opposite sign after the first zero crossing, excluding the
       applied step.
     - Not built yet (the model comes next): signoff/pending, step_peak_definition.

Review of the first loop
------------------------

The first landed loop was reviewed by reading its netlists and trace and by running its benches (findings L1 to
L11), and the revised plan once more (P1 to P5). Rows marked pending name the open item in signoff/pending that
carries them; every one of them also needs its run at every corner, and the cold corners have none yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A one-LSB trim step moved the ring's phase about 15 ps, against the 2.4 ps that one tracking LSB should
       move the sampled phase.
     - High
     - Each off bit's current is steered to a dump node, a quarter-size reference diode fed by a quarter-size
       minimum leg, so it sits within 5 mV of ITRIM; the switches are slvt. Steering to VDD, as first planned,
       still kicked 26 ps at 127 to 128 because the turned-on bit's drain charge flowed into ITRIM.
     - blk_trim_kick at tt (`make review-l1`): 0.14 to 1.79 ps for 55/56, 63/64 and 127/128 both ways. Other
       corners pending (blocks_bench).
   * - L2
     - The sampler balanced about 17 ps from the injection's zero, so every period was pulled -11.8 ps.
     - High
     - REFB, the sampler's and divider's clock, is delayed in sl_inj by a stage starved from VCN (10 fins), so
       the strobe follows the ring's stage delay. The sampler itself balances with DIV about 2.5 ps after its
       strobe at tt, outside the plan's +-1 ps, and is not yet redesigned.
     - Loop bench, locked, pull a period: -1.17 ps at tt (`signoff sim`), -0.98 ps at ss_hot and +1.39 ps at
       ff_hot (the sign-off run of `.ci/run`). The cold corners and the sampler's own balance pending
       (sealock:spec:loop_lock, sampler_balance).
   * - L3
     - Pull-in at one LSB a cycle overshot, and the 8-count accumulator walked back too slowly.
     - Medium
     - Pull-in steps one LSB every two cycles, backs off one LSB at the first reversal, then steps after four
       net decisions. The filter was chosen on a difference-equation sketch of the sampled phase, not yet on the
       loop model.
     - Loop bench at tt: from the tuned code 51 the trim reached 47 and wandered 48 to 50 over the last 16
       cycles; at ss_hot and ff_hot it held two adjacent codes. Model runs from +-16 codes pending (loop_model).
   * - L4
     - The cold corners' operating point fails at inner nodes of sl_div.
     - High
     - Not mended yet.
     - Pending: sealock:spec:loop_lock (ss_cold, ff_cold).
   * - L5
     - The loop bench costs about 45 CPU minutes a corner under CI's load.
     - Medium
     - Not mended yet: tuning still runs on the whole core.
     - cpu_min_loop and cpu_min_bench printed by the loop bench: 17.8 and 24.1 at tt with other runs sharing
       the machine.
   * - L6
     - abs(S) / beta is about 1.1, which gives about 64 ps of supply-induced jitter against 50.
     - High
     - Not mended yet.
     - Pending: sealock:spec:supply_jitter.
   * - L7
     - The ring benches feed ITRIM from an ideal source.
     - Medium
     - Not mended yet.
     - Pending: blocks_bench.
   * - L8
     - A missed measure in blk_ring_tune printed a value and the runner exited 0.
     - Medium
     - Not mended yet.
     - Pending: blocks_bench.
   * - L9
     - The block runner read a deck's own figure named ``*_failed`` as an ngspice error, and the runner's kit
       file had no INVx1 for blk_sampler.
     - Low
     - A line of the form name = number is always read as a figure; the kit file holds INVx1 and INVx2.
     - Unit test "a figure named failed is read as a figure"; blk_inj_ptc (`make review-r3`) and blk_sampler
       run at tt.
   * - L10
     - sl_retain's dynamic state leaks away in a pause of about 1 us.
     - Medium
     - Not mended yet.
     - Pending: sl_retain_pause_leakage, sealock:spec:glitch_free.
   * - L11
     - `make plots` calls gnuplot, which nothing installed.
     - Low
     - .ci/run and the README's set-up install gnuplot-nox.
     - The lock plot was redrawn with gnuplot-nox installed by that command; `make plots` whole has not been
       run on a clean machine.
   * - P1 to P5
     - The bound on g's spread, CI's CPU budget, the two-run form's fits, the comparison's source and the
       split of theta.
     - Medium
     - Not built yet beyond the loop's pull at tt (P5).
     - Pending: blocks_bench, loop_model, sealock:spec:step_settling, sealock:spec:step_peak.
