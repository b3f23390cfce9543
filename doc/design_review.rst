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
