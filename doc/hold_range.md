# Hold range

The injection's hold range is the largest frequency error it holds on its own, as a correction per REF period:
on each side of the injector's transfer curve, outward from its zero, the largest correction reached before the
curve falls below 90% of it (past the peak a larger error pushes theta further while the correction falls, and
the lock slips). Early is theta above the zero (the ring early, retarded by the pull-up); late is below it (the
ring late, advanced by the pull-down). The review of the corners (C9, Q3) asks for 24 ps a REF period, 0.6%, on
each side at N = 10 to 18. The blocks bench prints it at N = 16 in CI (hold_ps_early and hold_ps_late);
`make hold` runs N = 10, 16 and 18 at every corner, a pilot of nine injections and a placed run of thirteen to
+-105 ps about the zero at each, outside CI (about 7 CPU minutes a corner).

## Run of make hold at commit 5a767dc with the hold measure of this page (2026-12-23)

The five corners side by side on one machine, one ngspice thread each, the tree at 5a767dc with the hold taken up
to the curve's first turn (the measure committed with this page). Figures in ps a REF period (4 ns); 24 ps is
0.6%. "lower bound" marks a side whose curve had not turned at its last point, short of 100 ps from its zero.

| corner | N = 10 early | N = 10 late | N = 16 early | N = 16 late | N = 18 early | N = 18 late |
|---|---|---|---|---|---|---|
| tt | 26.6 | 37.4 | 47.1 | 36.0 | 49.2 | 37.9 |
| ss_cold | 45.7 | 37.5 | 62.1 | 37.1 | failed | failed |
| ss_hot | 39.2 | 39.9 | 57.1 | 35.6 | 57.8 | 36.6 |
| ff_cold | 28.6 | 48.1 (lower bound, 99.2 ps reached) | 16.8 miss | 37.0 | 14.1 miss | 40.4 |
| ff_hot | 23.4 miss | 47.3 (lower bound, 97.9 ps reached) | 12.8 miss | 34.7 | 38.4 | 34.6 |

ss_cold at N = 18 failed: its pilot run lost the NINJ edge it expected at the eighth injection ("an expected
edge is missing at injection 7 of n18_hold_n18_pilot"), so that corner has no figure there. The late side holds
34.6 ps or more everywhere it was measured. The early side misses at ff_cold (N = 16 and 18) and ff_hot (N = 10
and 16). At ff_hot N = 18 the early side reads 38.4 ps from its point at +82.6 ps: the curve is flat at 10.1 to 11.2 ps
from +19 to +49 ps and never falls, so the measure counts the rise beyond; an edge 80 ps early at N = 18 is a
third of a ring period from the injection, and the plateau's 11 ps is the figure to design with there.

The early side is short because the pull-up's pulse runs from the buffered REF's rise to the replica's fall,
about 28 ps of theta, and three quarters of a ring starve retards an early edge by at most about 13 ps within
it at the fast corners. Four attempts to widen it, and why none was kept, are in doc/failures.md ("DIV on REFB,
the starve-line filter and tracking through it"); the row stays in signoff/pending (hold_range).

## ss_cold at N = 18: the missing edge, its cause and the mend (2026-12-23)

Rerun alone at 4961638 (`SEALOCK_HOLD_N=18 benches/sealock-bench hold --corner ss_cold`), the pilot failed the
same way. Its eighth injection, aimed at +105 ps, lands at 0.47 of the 222 ps ring period, and placed by guess it
met the edge from the far side: the pulse advanced the edge instead of retarding it, one period came out 122 ps
instead of 222, and the edge moved by half a period, out of the +-half-period window in which the bench looks
for the injected edge. At N = 16 (250 ps) the same +105 ps is 0.42 of a period and did not fail.

Mend (c47145f): the pilot keeps its thetas within 0.4 of the ring period and the placed run within 0.42 of it,
so at N = 18 the outer points are +-89 ps (pilot) and +-93 ps about the zero (run); at N = 16 and 10 nothing
changes in the placed run (+-105 ps is within 0.42 of 250 and 400 ps), and at N = 16 the pilot's +-105 ps
become +-100 ps. With the mend, the same command at c47145f gave at ss_cold N = 18 (n18_cpu_min 1.97):

| corner | N = 18 early | N = 18 late |
|---|---|---|
| ss_cold | 70.1 (lower bound, 82.1 ps reached) | 58.2 (lower bound, 94.1 ps reached) |

Both sides are lower bounds: the curve had not turned at its last point, which at N = 18 lies short of the
100 ps the measure spans, as half a period is only 111 ps there. The other corners of the table above were not
rerun with the mend.
