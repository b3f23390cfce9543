# Review table

The plan's first review raised findings R1 to R12 (the architecture's design review, first round). The review
of the first loop (L1 to L11, P1 to P5) is tabled in doc/design_review.rst. Each row
names the test or run that shows its fix, with its result, or "pending" with what brings it. "loop stage" means
a stage of `sealock-bench loop`; "block deck" means `sealock-bench block DECK`, a small command of its own.

| ID | finding | test or run | result |
|---|---|---|---|
| R1 | divider count lands on any ring edge after the searches | loop stage: the divider leaves reset with the ring at 100 ps and is aligned only through the SYNC port (sl_ctrl pulses SYNC, sl_div reloads at REFB); block deck blk_div sweeps REFB over the CK period | blk_div at tt: reload after SYNC is N edges at 7 of 8 REFB phases and N + 1 at the half-period tie; the loop at tt aligns through SYNC (see R5) |
| R2 | theta budget, divider delay moves theta | loop stage: theta_ps, the injector's instant against NINJ's extrapolated free-running edge over the settled periods at tt | loop stage at tt (`signoff sim signoff/sealock.toml loop --corner tt`): pull -1.17 ps a period, theta -13.4 ps against the replica stage's fall, after REFB was delayed by a starved stage (doc/failures.md); the first loop had -11.8 ps and +5.2 ps. Other corners open (signoff/pending) |
| R3 | a short pull-down corrects late edges only | block deck blk_inj_ptc at the 4 GHz setting: correction for injection 5 and 20 ps early and late | blk_inj_ptc at band 10, trim 48, tt (`make review-r3`): a ring edge 5 and 20 ps early is corrected by +3.38 and +12.25 ps, 5 and 20 ps late by -3.43 and -13.63 ps; beta 0.675 early, 0.686 late |
| R4 | band search at mid-trim picks an unreachable band | pending: the band and trim searches come with the full sequencer (signoff/pending, sl_ctrl_search) | pending |
| R5 | lock flag slower than the run; run time | loop stage: `locked` is the bench's own criterion over the last 16 REF cycles; cpu_min_loop printed | loop stage at tt (`signoff sim signoff/sealock.toml loop --corner tt`): locked = 1, DIV within 4.5 ps of the strobe over the last 16 cycles; 17.8 CPU minutes for the 48 cycles, 24.1 for the whole bench, with other runs sharing the machine |
| R6 | bias and DAC noise is common frequency noise | pending: the ISF and .noise estimate comes with the blocks bench (signoff/pending, sealock:spec:random_jitter) | pending |
| R7 | top of range short; g below 0.83 leaves gaps | block deck blk_ring_tune over every band at tt (coverage 1.98 to 6.05 GHz, g 0.895 to 0.94); every corner is pending with the blocks bench | tt only |
| R8 | S over beta window | block deck blk_ring_supply at tt: S = -0.76 at the 4 GHz setting, not small; pending (signoff/pending, sealock:spec:supply_jitter) | open |
| R9 | injection holds N +- 1 after a BAND or N write | sl_ctrl compares the DIV count with the REF count over 64 cycles for lock and loss of lock; the logic bench cases are pending (signoff/pending, sealock:spec:logic_bench) | pending |
| R10 | RETAIN released at a random CKIN phase gives runts | block deck blk_retain at tt: RETAIN asserted and released at 16 phases of CKIN, at 2.5, 4.0 and 4.5 GHz | blk_retain at tt, 48 runs: 0 runt pulses; CKOUT duty 50.2 to 50.4% (`make review-r10` repeats it) |
| R11 | lock code near a rail; target outside every band | pending: band plan at every corner and the fail path come with the searches (signoff/pending, sl_ctrl_search) | pending |
| R12 | TSPC leakage in searches and pause; REF pulses in a pause | sl_div is held in reset through PAUSE (sl_core ties its RST to PAUSE) and reloaded by SYNC; sl_ctrl drops INJ_EN before PAUSE; the REF watchdog and the logic bench cases are pending | partly |
