# Design failures

Each entry is a failure met while building sealock, with its cause and the fix that was made. Runs are named by
bench and corner; all of these were at tt.

## Loop bench and integration

| failure | cause | fix |
|---|---|---|
| Kit inverters in the benches would not load. | The kit's cell netlist names its transistors M with a W=, which the BSIM-CMG OSDI model rejects, and each cell calls parasitic subcircuits (PM_*). | sealock-bench copies the cell and every subcircuit it calls into the run folder's kit.sp, with the devices renamed to N and W= dropped. |
| ngspice crashed (segmentation fault) right after the operating point of the first bring-up loop. | Two co-simulation libraries in one ngspice process: sl_ctrl in Verilator and the divider stand-in's counter in a second model. | The divider stand-in's counter runs inside the logic's own Verilator model (bench fixture, `STAND_IN_DIV`), reached through global nets. |
| Every logic output read 0 in the loop, though sl_ctrl ran. | ngspice's Verilator shim reads an output port bit by bit with a 32-bit shift, so a 37-bit port came out wrong. | The fixture splits its outputs into two ports under 32 bits; sealock-bench reads their order from the shim's generated outputs.h. |
| The divider stand-in realigned about 4 ring periods late. | d_cosim delays its outputs by 1 ns unless told otherwise. | delay=1e-12 on the d_cosim model. |
| The bias was off for the first 13 ns of the loop, so the ring stood still and the run stopped on a too-small timestep. | At the operating point the co-simulation's outputs are still unknown, so the bias enable and codes were solved at 0. | Each logic pin is held at its preset for the first 100 ps (the operating point), then follows the logic, which shows the same presets through its prologue. |
| The ring stand-in took 20 cycles to recover from the 20 ps step. | Its injection pull was weak (beta near 0.05), and the injector stand-in met the ring 30 ps from the sampler's balance point. | Pull gain raised 4.4 times; injector stand-in delay set so that it meets the ring at the balance point. |
| Bring-up step 2 (real trim DAC) missed the 10 ps lock window. | The sampler stand-in's visible clock had a 15 ps edge, so its crossing lagged the real sampling instant by 7.5 ps and every DIV-to-clock time read 8 ps early. | The stand-in shows its sampling instant with a 1 ps edge; steps 0 to 2 were run again. |
| The tuning deck stopped at parse time. | A `.meas ... param=` with a quoted expression is substituted as a netlist parameter before the measures exist. | Measures and their arithmetic moved into the deck's `.control` section. |
| Bring-up step 7 (real ring, injector stand-in) did not lock. | The stand-in injector's fixed delays were set against the ring stand-in, so its instant fell 165 ps from the real ring's edge. | Not refitted: the real injector, whose replica stage tracks the ring, was swapped in at step 8. |
| The whole transistor loop at tt missed the lock window: DIV against the strobe reached 11.2 ps over the last 16 cycles (sign-off loop bench, tt). | Two causes, seen in its per-period trace. A one-LSB trim step (55 to 56) disturbs ITRIM and VCN by about 1 mV for 4 ns, which runs the ring 1% fast and moves its phase 15 ps. And where the sampler balances, the injection still retards the ring about 12 ps every period, so the trim sits 8 codes from the tuned code and the 8-count accumulator walks there slowly. | Mended at the third attempt of three. Attempt 1 is the run on the left. Attempt 2, the whole loop at tt with each trim bit steered to VDD while off and the REF step at cycle 20 (in a scratch copy, not committed), still missed: 27.7 ps. Pull-in raised the code 51 to 63 at one LSB a cycle, faster than the phase answers, overshot, and the 8-count accumulator walked back too slowly. Attempt 3 made the three changes in the rows below: the trim DAC steers each bit to a dump node held at ITRIM's voltage, REFB (the sampler's and divider's clock) is delayed by a starved stage so that the sampler balances where the injection does not pull, and the tracking filter pulls in no faster than the phase answers. The sign-off loop bench at tt then locked (README, results). |
| The trim DAC with each bit steered to VDD while off still kicked the ring's phase 15 ps at a 63 to 64 step and 26 ps at 127 to 128 (free-running check at tt in a scratch copy: three runs of the core, code A throughout, code B throughout, and A stepped to B; kick = the phase of the stepped run against B's, less their difference at the step). | A bit that turns on brings its drain from VDD down to ITRIM, and the charge of its 1024-fin stack flows into ITRIM, so the reference diode and every mirrored starve current dip for about a nanosecond. The kick was late for steps both ways, which pointed at the turned-on bit and not at the bias. | An off bit's current goes to a dump node: a quarter-size reference diode fed by a quarter-size copy of the minimum leg, so it sits within 5 mV of ITRIM at every code. The switches are slvt, because with only 0.3 V of gate drive an rvt switch dropped 50 mV at bit 7 and moved the drain by that much. blk_trim_kick, the same check as one deck, then gave 0.14 to 1.79 ps for 55/56, 63/64 and 127/128 both ways at tt (`make review-l1`). |
| The sampler balanced about 27 ps before the point where the injection pulls nothing, so the loop settled 5 to 8 codes off its free-running code with a pull of -10 to -13 ps a period (fixed-trim runs of the whole transistor loop at tt, tracking off, codes 43 to 57). | The sampler's strobe (REFB through a replica of the CKDIV buffer and divider flop) balances with DIV 2.5 ps after it, while the injector's pull is zero when NINJ's free-running edge falls about 15 ps after the replica stage's fall, which is itself about a ring stage later than REFB. Faster replica stages (5 to 14 fins of starve) moved the zero, but the edge of the lock range moved with it, leaving early ring edges less than 10 ps of correction. | REFB is delayed inside sl_inj by one more stage starved from VCN, so the strobe follows the ring's stage delay over the bands while the injector keeps its window. Fixed-trim runs with 5 and 8 fins of starve and tracking runs with 9 and 10 set it at 10 fins: pull -1.2 ps a period at tt. |
| The first tracking filter stepped the trim only once every 8 decisions from the first cycle (tracking runs at tt with the other two repairs, scratch copies). | When the first decision was early it was taken as a reversal, because the last decision resets to late, so the filter left pull-in at once. | Pull-in waits for a second decision; it steps one LSB every 2 cycles, backs off one LSB at the first reversal and then needs four net decisions a step. |
| Parallel kick runs in a scratch copy stopped at parse time with 'Expression err: vdd/2}'. | They shared one --dir, and each wrote the corner header into it while another was reading it. | One run folder a worker: every parallel run gets a --dir of its own, as signoff gives each bench run. |
| An aborted transient still printed the end marker. | The `.control` section runs to its end after a failed `run`. | Every deck prints the last time point, and sealock-bench requires it to reach the stop time. |

## sl_bias and sl_trimdac

| failure | cause | fix |
|---|---|---|
| The 256-code sweep took over two minutes. | Every `op` after an `alter` fell back to gmin stepping. | A DC sweep of generated bit levels with KLU, 14 s. |
| Bias start-up took 203 ns, close to the 256 ns budget. | Charging the 32 kohm filter drew about 7 uA from a 3.65 uA core. | Core current doubled to 7.3 uA: 170 ns. |
| The DAC legs left saturation when hot. | A 0.15 V degeneration drop at 25 C grows to about 0.2 V at 125 C. | 0.12 V drop, with the reference diode at 64 times the unit's current per fin. |
| The start-up transient from 0 V failed at its first point at ff_cold. | `uic` with every node at 0 is inconsistent inside the kit inverter. | The bench ramps the supply from 0 V instead. |

## sl_ring and sl_fsdac

| failure | cause | fix |
|---|---|---|
| "Timestep too small" at VCN. | A maximum step of 1.5 ps or more. | Benches use at most 1 ps (above 50 steps a period in every band). |
| Band 0 at trim 0 came out at 2.011 GHz and the band ratios spread by 0.7%. | Fin rounding of the unequal legs. | Reference diode rescaled to 434 fins and leg fins chosen by a minimax search over rounding. |
| g fell to 0.86 at 6 GHz. | lvt stage switches with 6-fin taps were too resistive beside the starve devices. | slvt switches and 3-fin taps. |
| g was 0.88 at the top band. | 20-fin starve devices. | 32-fin starve devices, one to one with the band DAC's diodes. |

## sl_inj and sl_sampler

| failure | cause | fix |
|---|---|---|
| The first replica stage ran at 9 ps against the ring's 25 ps. | It was unloaded. | Loaded like a ring node. |
| An 8-fin driver on NINJ slowed ring stage 3 by about 7 ps. | Its drain load. | 4 fins each way. |
| The sampler decided 28 ps after its strobe. | D was compared with a mid-rail reference. | D is compared with its own complement. |
| The strong-arm stuck at mid-rail near balance. | One input device turned fully off with a full-swing D. | An always-on NMOS between the two drain nodes. |

## sl_retain

| failure | cause | fix |
|---|---|---|
| The operating point gave NaN. | The dynamic nodes have no DC solution. | The block bench ramps the supplies in 50 ps and starts with `uic`. |
| A 2.5 GHz run aborted with "timestep too small". | A 2 ps step. | Step capped at 1 ps. |
| CKOUT duty was 49.4% for a 50.2% input. | The first buffer (14-fin output) gave 28 ps and 19 ps edges. | A tapered buffer of 3, 8 and 26 P / 22 N fins, rise and fall delays within 0.4 ps. |
| A pause test with a 10 ps step aborted. | Too coarse a step through the stop. | Four 100 ns stops at the normal step. |

## Loop start

| failure | cause | fix |
|---|---|---|
| With the real ring and the real divider or retain gate, the operating point failed in every stepping method. | TSPC and latch nodes with no DC path leave the operating point ill-posed once the clock sits at a rail. | The internal nets of sl_div and sl_retain are held at 0 V by `.ic` while the operating point is solved; the ring and divider are held in reset until 100 ps. |
| Starting from `uic` with the bias chain's node voltages, the ring ran 40% fast. | The BSIM-CMG devices' internal nodes started at 0 V, kicked VCP and ITRIM above the supply and left VCN 14 mV high. | Dropped `uic`: the operating point is solved, with only the dynamic nets held (row above). |
| The tuning search took band 9 at trim 252 for 4 GHz, three codes from the rail. | It took the highest band whose mid-trim frequency was below the target. | It takes whichever neighbouring band puts the target nearer mid-trim (band 10). |

## sl_inj, rescaled to the ring

| failure | cause | fix |
|---|---|---|
| The injection instant followed charge sharing, not the starve current. | An enable switch in the replica stack shared its charge into the replica at REFB's rise. | No enable in the replica; EN gates the two pulse gates. |
| Pull-up and pull-down overlapped for about 25 ps. | The pull-up was ended by an unskewed NAND on the replica's slow tail. | A wide slvt pull-up on the NAND's replica input. |
| The ring ran 1.8% slow with the injector idle, and the transfer curve's zero moved 20 to 40 ps. | A series pull-down stack hung its inner node on n3 for REF's whole high half. | One switch on NINJ, pulsed on only during the window. |
| The pull-down was still on half a period later. | The window was too long. | A PMOS starved from the mirror bias into 0.7 fF. |
| beta_early read 0.13. | The bench found the curve's zero by extrapolating from +-2 ps on a curved transfer. | Secant steps to the zero. |

## Logic, model and corners

Each row was found in a block bench or an integration run while the cells were revised; the fix names the
commit's change, and the run that shows it is the block's bench named in doc/design_review.rst.

| failure | cause | fix |
|---|---|---|
| The sampler's balance moved by about 0.8 ps with its previous decision and with the time since it decided. | Its internal nodes keep charge from the last decision into the next strobe. | Full precharge and buffered latch inputs reduced it; the rest is still open (signoff/pending, sl_sampler_memory). |
| sl_div miscounted and its operating point failed at the cold corners. | TSPC nodes between two off devices shared charge and had no DC path with RST high. | Every count bit is held at one in reset, each such node has its own reset device, and the ripple bits' first clock devices are rvt so the counts hold at 1.4 GHz at 125 C. |
| The dynamic retain gate drifted about 0.7 mV/ns with CKIN stopped, and its floating nodes made the cold operating point singular. | TSPC flops and a dynamic latch. | Static transmission-gate flops and latch (56 devices); RETAIN sets the first flop at once. |
| The trim DAC's Imin moved from 68 uA at ss_cold to 160 uA at ff_hot, which no band plan covers. | An all-PTAT bias reference (an rvt diode at 64 times the unit's density). | A reference on the threshold step between two device flavours (nmos_sram diodes against the rvt unit), 83 to 126 uA across the corners, most of it the resistors' spread. |
| Runs stopped on "timestep too small" on ASAP7. | A maximum step above about 2 ps (1.5 ps at VCN in the chain). | Every bench caps its step at 1 ps or at 200 steps a ring cycle. |
| The Verilated sl_ctrl in the model never left reset. | Verilator starts every signal at 0, so an active-low reset held at 0 from time 0 has no falling edge. | The model and the co-simulation fixture drive rst_n high, then low, then high. |
| The blocks bench's model part failed: the transfer curve did not reach -40 ps about its zero. | The curve's zero sat 4.5 ps after the placed theta at tt, so the point placed at -40 ps met -39.1 ps about the zero. | The outer points are placed at +-50 ps, with +-30 ps between them and +-20 ps. |
| The loop bench spent 6.7 of its CPU minutes tuning the whole core by bisection (eight runs). | Every step of the search ran the whole core. | The loop takes the chain's code (three short chain runs) and corrects its trim on the whole core, at most three runs. |
| Lock from reset took 7.98 us at ff_cold with N = 18 against the specification's 6 us (blocks bench, ff_cold, the model on that run's fit). | Band 12's trim-0 frequency sat 1.3% below 4.5 GHz, so its 64-cycle count read 63 or 64 with the divider's phase; at 64 the search took it as fast, settled on band 11, whose trim search ended at the top rail, and a second trim search followed (672 cycles). | A coarse count equal to its window is recounted over 256 cycles and the recount decides the band; the trim search stops at 32 codes unless it lands at a rail, and the pull-in covers the rest. The same model routine on the same fit gives 5.19 us, and 5.19 us on the recorded tt fit (5.45 before). |
| The sampler mismatch bench stopped on "timestep too small" at every corner (about 32.6 ns at tt), also with the step cut to 20 or 10 ps. | A D edge while the strobe was high turned one input device off and left drain_p and out_p floating near 0.33 V; the latch flipped about 450 ps later on leakage, and the solver gave up as that flip sped up. The merged cell had dropped the always-on device the first sampler had between its drains. | The always-on NMOS Ns12 between the drains again: sampler_mm runs at all five corners, 1.16 to 2.92 ps against 15 (tt 1.749 ps, 1.80 CPU minutes); the balance on blk_sampler moved by about -1.2 ps at tt. |
| The noise bench stopped at ss_cold on the ring .noise run's operating point ("source stepping failed" at point 29 of 48, in sequence only). | With the ring's nodes held at a point of the cycle, the pause latch's stack nets (x, k5) have every device around them off, and at -40 C their leakage leaves the matrix near singular. | `.options rshunt=1e10` in noise_ring.sp, as the kick deck has; the shunt adds no noise source, and the totals at points that solved either way agree within 1e-9. noise, ss_cold: 7.94 ps, then 6.58 after the row below. |
| Random jitter 10.07 ps at ss_hot against 4, 61% of the chain's noise power from the band DAC's pass gates. | One-fin lvt pass gates with 0.21 V of drive at ss_hot (about 90 kohm) put their channel noise on the leg gates unfiltered. | Pass gates slvt with 4 fins: noise 7.22 ps at ss_hot and 6.58 at ss_cold, still unmet; supply 16.04 ps at tt and 38.45 at ff_cold (16.74 and 38.72 before); range unchanged at tt. |
| sl_inj's inner nets have no path to a rail with EN low; its operating point fails at ss_cold with EN low. | Its enables cut every path of up_source, window_source, gate_low and down_high. | Four one-fin ties were tried (loop at tt: locked, DJ 5.14 ps, SPE 0.52 ps) and reverted: they tip the alignment ring deck's marginal ss_cold operating point. Not mended (signoff/pending, sl_inj_cold). |
| The loop bench had no operating point at ss_cold and ff_cold: its whole-core tuning run failed in gmin and source stepping, the log naming sl_div's nets. | With the core held, nets between two off devices had no DC path: sl_retain's p1 and d4 (RETAIN high, CKIN low) and, with injection off, sl_inj's gate_mid, gate_low, window_source, down_high, down_middle and up_source; at -40 C leakage does not define them. The divider was not the cause. | The tuning and loop decks hold those nets at 0 V by `.ic` for the operating point only (held_start in tune.cpp), each checked to exist in its cell; the loop locks at ss_cold and ff_cold. |
| The first step comparison printed signed errors against a limit that is a maximum, so a model far too fast would have passed. | compare_step printed the model's tau and peak less the transistor run's. | settle_err_pct and peak_err_pct are magnitudes, with the signed figures printed beside them. |
| The blocks bench failed at ss_cold, ss_hot and ff_hot on its alignment part's placement check (-50 ps placed, -75.2 and -66.4 ps met; +2 ps placed, +8.1 met). | Each injection's ring shift was planned as 0.65 x theta clipped to -20..+13 ps; at those corners the real moves reach about +-33 ps and add up over the run, and at ff_hot the curve's zero sits at +9.3 ps. | A nine-point pilot run records each injection's theta met, the ring's shift and its later move, and the curve's run is placed from it (learned_shifts), with the check's tolerance unchanged; every corner passed on the first placed run. |
| The chain part stopped at ss_hot on its settling check (drift 0.407% against 0.2%). | Each band's first window followed a band step and the whole trim span after 1 ns, while VCN settles with about 0.45 ns; taking bands up and down alone still gave 0.439%. | The table walks every other band's trims backwards, so each step changes the band or the trim only, and waits 2 ns after every step: drift 0.081% at ss_hot. |
| The model's relock failed at ss_hot (no relock within 100 cycles), and it locked with theta at -19 ps at tt where the curve puts it at -4.5 ps. | The fit took its path delays in three frames that did not agree: the replica's fall plus the curve's zero, DIV's delay from the divider's own bench, and NINJ one stage after n2. | Every path from the alignment part's own runs, DIV's delay and NINJ's lead both from n2's rise; the model locks at theta = -zero. |
| With the paths mended, relock at ff_cold failed: a ring restarting 114.6 ps late drifted past the curve's unstable point. | The curve stopped at -50 ps and the model ramped it to nothing at half a period, where the ring at ff_cold is still pulled hard (-38.9 ps at -81 ps). | The curve's early side is measured on to -80 and -100 ps about its zero: relock 22 cycles at ff_cold. |
| The divider part's low-frequency run at 4 ps steps stopped on "timestep too small" at ff_cold. | The kit's CK inverter at that step. | Back at 3 ps. |
| With the band recount in, lock took 6.89 us at ff_hot with N = 17 (blocks bench, ff_hot, the model). | The target sat 22 codes above band 10's low rail; the 256-cycle count at trim 16 read 256, one edge, which leaves the target anywhere within about 16 codes, and was taken as fast, so the search stepped down to band 9 and searched again. | The trial at 16 codes keeps its bit unless the count is surely fast (257 or more): the model routine gives 4.26 to 5.19 us on the five blocks-bench fits of that run and on the recorded tt fit. |
| The loop bench's tuning run at ss_hot and the glitch bench's first run at ss_cold found no operating point (nets between two off devices in sl_inj, sl_div and the ring's starve node), after the band DAC's and the sampler's changes. | Marginal operating points of held dynamic nets. | A 10 Gohm shunt on every node in loop.sp, loop_tune.sp and glitch.sp, as the noise decks have; a 10 us time constant on a fF node. |
| The loop bench gave no figure at ss_cold: the transistor run's decay fit failed ("the error leaves 15% of its peak within one cycle"), and the bench's exit voided locked, DJ and the rest. | The step comparison's failure ended the bench. | A comparison that cannot be made prints its reason and leaves settle_err_pct and peak_err_pct unprinted, so only their rows fail. |
| At the crossing of slow transistors with low resistors and capacitors (ss, rscale = cscale = 0.85; make crossings), the range starts at 2.62 GHz at ss_hot, above N = 10's 2.5 GHz, and sl_ctrl fails there; the divider misses its count at the 7.7 GHz band edge, and at ss_cold the model's relock does not complete. | The bias current follows 1/R, so a low resistor with slow transistors moves every band up by about 17%; the band plan covers the process corners only as the specification pairs them with the passives. | Not mended: listed in signoff/pending (crossing_ss_passives), with the thin margins at ff with high passives (crossing_ff_passives). |

## DIV on REFB, the starve-line filter and tracking through it

These came with the repairs of the review of the corners (C1 to C11, Q1 to Q5). Runs are at tt unless named.

| failure | cause | fix |
|---|---|---|
| Static phase error, measured as the plan defines it (DIV minus REFB at the sampler's ports), was 15.5 ps against 15, and the loop did not lock: DIV sat up to 16.5 ps from REFB against the 10 ps window (loop bench with the new measurement on the corners landing's cells). | The sampler's clock was REFB delayed by a replica of the divider's output flop and CKDIV buffer, so the loop balanced with DIV one flop delay after REFB. The old figure was taken against that internal strobe and could not fail. | The sampler balances at equal arrival of CLK and D, and REFB is a copy of DIV's path built in sl_inj. See the rows below. |
| The sampler with its strobe pass gate at 2 + 2 fins balanced 2.1 to 4.2 ps late over the corners; at 1 fin, 4.9 to 6.9 ps; with 2-fin data loads and a 3-fin strobe, -0.1 to +1.75 ps with the cold corners 1.8 ps high; with slvt latch devices, -4 to -5.5 ps and 1.35 ps between ss_cold and ss_hot (alignment part, five corners). | The strong-arm latch looks ahead of its tail, and a slower strobe looks later. | An slvt strobe pass gate (1 n fin, 3 p fins) with rvt D drivers: -0.1 to +0.7 ps at all five corners. |
| REFB built from a copy of the replica and a quarter stage gave a path skew of -4.4 ps at tt, moving 12.6 ps a starve fin; with two inverters and a doubled copy, flat over N at tt but -3.0 ps at ss_cold and +4.6 ps at ff_hot. | NINJ's free edge is not pulled where it crosses mid-rail about 2 ps after the pull-down gate rises, while it lags the replica's mid-rail by 7 to 23 ps over the corners (the slow replica opens the pull-down through a PMOS threshold). | The copy starts from the replica and the pull-down gate with their loads, then a copy of NINJ's fall with a quarter of its sinks and drains, a quarter of the ring stage to n4, and full copies of the tap, the CKDIV buffer, sl_div's clock load and its output flop; CKDIV moved to n4, one stage after NINJ. Path skew 1.2 to 1.7 ps at tt over N = 10, 16 and 18; 2.5 to 2.9 ps at ss_cold (over the plan's 0.8). |
| With the copy built, the whole transistor loop at tt settled with DIV 5.3 ps before REFB, EARLY one-sided and the loop not locked in its 22 cycles, while the alignment part predicted +1.5 ps (merged tree, loop and blocks benches at tt). | The alignment part measures NINJ to DIV on a free-running edge (51.1 ps), but in the loop the injected edge falls faster (47.3 ps, read from the loop's waveform), because the pull-down adds its current during the fall. | The copy's quarter stage starved by 10 fins each side instead of 8, which moves REFB 5.8 ps earlier (alignment runs at tt of three variants: the NINJ-fall copy's sink at 26 and 32 fins moved REFB only 1.1 and 1.4 ps). The alignment part's free-edge reference is listed in signoff/pending (align_injected_edge). |
| Random jitter 6.58 ps at ss_cold and 7.22 at ss_hot, 5.97 and 6.63 of it from the bias and DAC chain (noise bench, the corners landing). | Injection corrects phase but not frequency, so the chain's frequency noise passes as y T / beta; nothing filtered the starve lines below about 1 GHz. | A 16 kohm, 15 pF low-pass on each starve line in sl_fsdac with a bypass switch on FILT: 2.88 ps at ss_cold and 2.99 at ss_hot (ring 2.75 and 2.86, chain 0.41 and 0.44, filter 0.75 and 0.74). |
| A filter of 10 pF at 1 MHz left 2.99 and 3.09 ps, ss_hot over the 3 ps stretch row. | The filter's own kT/C, about 1.0 ps. | 15 pF a line: 0.75 ps. |
| A capacitor on a node of its own with a series switch to the line was rejected on paper. | Anything in series with the capacitor adds 4kT R of white noise above the pole (a 1 kohm switch alone about 12 ps), and charging it through R loads the diode by about 8% of each step. | The switches sit at the capacitors' rail plates with full gate drive (about 23 ohm). |
| With the plates tracking the line through 32 kohm while bypassed, the supply bench's 4 GHz code came out at 4.39 GHz at ss_hot. | Bypassed band steps fell short in the code scan: the tracking current came from the bypassed line. | The plates float on 1 Mohm while bypassed. |
| slvt plate switches held a band step 9% short for about 0.5 us at ss_hot. | 4 nA a fin of leakage at 125 C tied the floating plates to their rail. | rvt plate switches. |
| Joining the capacitors to the line at once would pull it by their stale charge through R, about 2 to 3 ns of phase a mV. | The capacitors keep their charge while bypassed. | The plate switches turn on along a ramp while the bypass is still closed, and the bypass opens last: 8 us with 10 pF gave 0.17% for 15 mV of stale charge, 32 us no excursion for 41 mV (hand run, ss_hot, ring held in reset). The filter is then in about 30 us after FILT rises (signoff/pending, filter_engage). |
| A supply-compensating split of 4.5% a line gave S of -0.81 at 20 MHz at tt. | With the lines held, the ring's own S is -1.46, not -0.76. | A 10% split (1.5 pF to the other rail) and a 10 kohm share resistor on ITRIM: S -0.08 at DC and -0.02 at 20 MHz at tt. |
| With the DC share in, band overlap at ff_cold fell to 0.64% between bands 8 and 9. | The share resistor takes about 3.5% of each trim step back as ITRIM falls. | Trim DAC bit resistors 7% lower: 1.26% at ff_cold. |
| S misses its window at ss_hot (-0.22 at DC, -0.23 at 20 MHz) and at ff_cold (+0.26 at 20 MHz). | The split acts through kn + abs(kp), which changes 1.5 times from ss_cold to ss_hot. | Not mended after three attempts (signoff/pending, supply_s_window); the supply-induced jitter row is met at every corner. Attempt 1, the 4.5% split, and attempt 2, the 10% split with the share resistor (as built), are the rows above. Attempt 3, the split capacitors 10% smaller (1.35 pF): S at 20 MHz +0.093 at ff_cold but -0.329 at ss_hot, DC unchanged (-0.222 ss_hot, +0.144 ff_cold), supply-induced jitter 27.4 ps at ss_hot (supply bench at ss_hot and ff_cold, branch sw, not kept). So the split moves S at 20 MHz by +1.66 (ff_cold) and +0.97 (ss_hot) per unit of relative size: ff_cold within +0.2 needs a split 3.5% smaller and ss_hot within -0.2 one 3.3% larger, and no one size meets both. At DC, set by the share resistor, the corners spread over 0.37 (-0.222 to +0.144) against a window 0.30 wide. A share that follows the ring's own sensitivity over temperature is the way left open. |
| The landed bang-bang tracking acting through the filter's pole would fall into a limit cycle of about +-6 codes (model). | The pole's lag. | Tracking with the filter in steps on windows: 128 cycles for the ramp after each step, then 64 decisions of which 52 must fall one way. |
| A 96-cycle wait after each step let a noise-free loop visit three codes with a filter of 240 ns or more (model). | Part of the step's ramp was still in the window. | A 128-cycle wait. |
| A phase window at a third same-way step, with no drift mode, gave 12 to 98 false losses of lock in 100,000 cycles under 20 to 50 kHz ripple (model). | At one step in 192 cycles, tracking cannot follow a drift faster than about one code in 400 cycles. | A drifting mode (a step every 80 cycles after two steps the same way) and the phase window at the fourth step. |
| With RETAIN after a pause waiting for the first reversal alone, the model did not relock within 100 cycles; fixed waits of 1 and 3 cycles released with the phase 23 to 106 ps off. | With the filter in, a noise-free loop one code off balance never reverses. | The filter stays out after a pause until the first reversal, so the settling accumulator's dither brings it (or 63 cycles): relock 17 to 25 cycles, over the 12 of the stretch row. |
| A decay fit against the mean of the last quarter, then a three-parameter fit over every cycle, failed at -20 ps at tt. | Tracking steps and dither in the tail. | The three-parameter fit over 8 cycles from the second edge after the step. |
| The model's lock test reported false locks at N = 17 and 18 when it required EARLY both ways. | With the filter in, EARLY stays one-sided for a window in a noise-free loop. | The lock test allows a one-sided EARLY while the filter is in. |
| The model did not lock at N = 17 on the merged tt fit (blocks bench). | Its SYNC took the ring edge nearest REFB as zero, which held while REFB sat near the injected edge; REFB now sits a whole DIV path after the model's reference edge. | SYNC's zero edge is the ring edge whose DIV lands nearest REFB: lock 5.19 us, relock 17 cycles on that fit. |
| The model refused a fit whose sampler balanced 0.19 ps before REFB (ss_hot). | Its check required the decision after the clock. | A decision up to 20 ps before REFB is taken at REFB against DIV's last rise. |
| The loop bench at 24 REF cycles took 12.3 CPU minutes. | About 0.40 CPU minutes a cycle. | 22 cycles with the steps at 6 and 14, tuning runs of 8 periods and only the read vectors saved (-10% on a 13 ns deck): 9.2 to 9.7. `.options klu` was slower (81 s against 66.7 s on 13 ns) and is not used. |
| The loop's own transfer curve reached only -25 to +39 ps at tt with +-36 ps targets. | The placement assumed a 0.6 theta correction while the late side saturates near 14 ps, and the error piled onto later points. | Outer points last, the early side first, placement following the saturating curve, targets at +-46 ps: -45.5 to +42.2 ps. |
| The -20 ps step's comparison missed at 24.4% when the model ran it from the tuned code. | The transistor run's trim had walked 80 to 77 during the first step, so the step back started 3 codes from the model's start. | The model runs both steps in one run of the same schedule, and each step is fitted over the same cycles in both runs. |
| The loop and supply benches' chain runs found no operating point at ss_hot (gmin and source stepping failed), singular-matrix warnings naming the internal nodes of sl_inj's REFB copy's gate-load devices; at ff_cold the same deck needed the 10 Gohm shunt (CI run on a clean clone of 61a1d4f; the failing deck run again by hand). | The copy's gate loads were devices with drain and source on one rail, whose internal nodes BSIM-CMG leaves ill-posed at the operating point with injection off. | Each load is an inverter into a node of its own with its wire load: the same deck solved at ss_hot. |
| In the next clean-clone CI run (31abec5), the alignment deck found no operating point at ss_cold (singular-matrix warnings on the sampler's data gate loads), so the blocks bench lost its alignment and model parts there and the supply bench its beta; the supply bench's DC run at 1% over VDD, ss_hot, band 9, found none with the filter in, despite the 10 Gohm shunt. | The sampler's four data gate loads were devices with drain on source, as the copy's had been; the chain deck's operating point with the filter's capacitors in is marginal at the hot corner. | The sampler's loads are inverters into nodes of their own (the ss_cold alignment deck then solved, run again by hand), and the chain deck's shunt is 1 Gohm (that DC run then solved; `.options noopiter` also solved it, but gives up Newton's first try everywhere). |
| With the copy's and the sampler's gate loads as inverters, the transistor loop did not lock at tt, ss_cold and ff_cold: DIV settled 4.6, 6.5 and 5.3 ps before REFB with EARLY one-sided in the 22 cycles, while ss_hot and ff_hot locked (CI run on a clean clone of 7fbbe23). | An inverter's input carries its Miller load where a drain-on-source device does not, so the copy's tap, stage and clock loads grew and REFB moved about 5 ps later, undoing the 10-fin starve set at tt. | Mended at the third attempt. Attempt 1: the copy's quarter stage at 12 fins a side locked the tt loop (DIV 0.49 ps before REFB, DJ 3.33 ps), but in the next clean-clone CI run (ce53e27, stopped before its end) the alignment deck found no operating point at ss_cold (N = 10) and ff_cold, and the change was reverted. Attempt 2: 12 fins again, with the alignment deck's 10 Gohm shunt (next row): tt and ss_cold locked (SPE -0.49 and -1.75 ps), ff_cold did not: DIV settled 1.2 ps before REFB, and the one LATE-side cycle after the step back read +0.53 ps, short of the sampler's 0.6 ps balance, so EARLY stayed one-sided (signoff sim, loop, in a copy of 1da9516 with that change). Attempt 3: the stage's pmos starve, which sets the edge REFB follows, at 13 fins (nmos 12): the loop locked at all five corners with SPE -0.28 to +0.54 ps and DJ 1.79 to 2.95 ps (signoff sim, loop, the five corners side by side, at 5a767dc). |
| The alignment deck (blk_align_ring.sp) found no operating point at ss_cold for N = 10 with the 12-fin copy (gmin and source stepping failed, singular-matrix warnings at sl_fsdac's band-pass gates g2, g9 and g14) (sealock-bench align, ss_cold). | The warnings name the gates of sl_fsdac's legs, fed from the deck's ideal trim current through the band passes; the deck had no shunt where the loop, tuning, glitch and noise decks have one. The 10-fin copy had solved there, so the operating point is marginal rather than missing (align_cold_op). | `.option rshunt=1e10` in the alignment deck, as in the loop deck: the ss_cold alignment (N = 16, 10 and 18) then ran to its end (sealock-bench align, ss_cold, 12-fin copy); the 13-fin copy's runs are in the blocks bench at every corner (signoff/pending, cell_operating_points). |
| The hold range took the largest correction within +-100 ps of the curve's zero, so at ff_hot its early side read 21.9 ps from a point at theta +69 ps, past the curve's turn at +29 ps (12.8 ps there, 7.5 ps at +49) (blocks bench, ff_hot, at 5a767dc). | Past the peak of the transfer curve a larger frequency error pushes theta further while the correction falls, so the lock slips there; a point beyond, where the pulse meets the next ring edge, is not reachable from the zero. | The hold is the largest correction outward from the zero before the curve falls below 90% of it; a side that neither turns nor reaches 100 ps is printed as a lower bound with its reach (tests/test_align.cpp). |
| On that measure the early side holds 12.8 ps at ff_hot, N = 16, against the 24 ps (0.6%) asked (hold-only run, sealock-bench hold, SEALOCK_HOLD_N=16). | The pull-up pulse runs from the buffered REF's rise to the replica's fall, about 28 ps of theta, and three quarters of a ring starve retards an early edge by at most about 13 ps within it. | Not mended after four attempts, each a copy of d8e5ee2 not kept (hold-only runs at N = 16, ff_hot, unless named). Attempt 1, pull-up 10 and 6 fins (source and switch, from 6 and 4): 19.6 ps (tt 21.9). Attempt 2, 12 and 8 fins: 22.7 ps. Attempt 3, 8 and 5 fins with the pull-up gate on the REF pin, two inverters ahead of the buffered REF: 21.6 ps at +27 ps, then flat. Attempt 4, 12 and 8 fins with the gate on the REF pin: 37.4 ps, and 33.8 to 56.9 ps early, 31.4 to 47.6 ps late at N = 10, 16 and 18 at ff_hot (sealock-bench hold); but the stiffer early side moved the loop's balance. With the copy's stage at 13 fins DIV ended 1.4 to 3.7 ps after REFB with every decision late at every corner; at 11 fins tt, ss_hot and ff_cold locked, ss_cold and ff_hot did not, and DJ at ss_hot was 7.06 ps; at 10 fins tt, ss_hot and ff_hot locked, ss_cold and ff_cold did not (loop bench, five corners each). The injector stays as it was; the hold range stays in signoff/pending (hold_range) with its figures from `make hold`. |
| `make hold` failed at ss_cold for N = 18: its pilot run lost the NINJ edge it expected at the eighth injection (make hold on the circuits of 5a767dc, doc/hold_range.md). | Not read yet. The pilot places its injections from guessed shifts and at N = 18 a ring stage is 22 ps; whether one injection moved the ring past the window the measure looks in has not been checked. | Not mended; that corner has no hold figure at N = 18, as doc/hold_range.md says. |

## Lock that holds, every N and the step comparison

| Failure | Cause | Fix |
|---|---|---|
| The model against the transistor loop after the +20 ps REF step: settling 31.6 (tt), 51.4 (ss_cold), 278.7 (ss_hot), 117.3 (ff_cold) and 141.0% (ff_hot), peak 20.3 to 50.8% (loop bench, CI run on a clean clone of 115fcd6). | Read from the recorded runs with `make loop-model` (the model part alone on each corner's recorded run): the step fit counted the sampler's strobe delay, 2.7 to 4.1 ps, on top of a balance that already holds it, so the model decided late; the divider's clock edge, 37 ps after the injected NINJ edge, has felt only part of the pull (0.1 to 5.2 ps less, ss_hot the most), where the model gave it the whole; the model's REF fell before its first rise, so sl_ctrl ran a clock ahead; and at ff_cold and ff_hot the transistor loop is still pulling in from its start when the step comes (DIV -12.0 and -2.9 ps at cycle 5) while the model starts aligned. | Three attempts, each replayed on the five recorded runs (settling +20/-20, peak +20/-20 in %; trace rms in ps). Attempt 1, strobe delay 0 (ec4e074): tt -54.9/-37.1, 25.5/-11.9; ss_hot comparison not made (the model settled within a cycle). Attempt 2, with the divider edge's measured partial pull (a94bb12): ss_hot 79.7/-2.6, static offset 2.4 to 0.5 ps; tt, ss_cold, ff_cold worse. Attempt 3, with REF rising first (a26a0d3): settling 39.6 (tt), 82.7 (ss_cold), 21.5 (ss_hot), 150.3 (ff_cold), 5.3% (ff_hot) at the worse step, peak 22.7, 30.8, 7.8, 48.8, 30.3%; the model's cycles within 0.18 to 0.39 ps rms of the transistor's at tt, ss_cold and ss_hot (0.67 to 1.10 before) and the same trim decisions at ss_cold, ss_hot and ff_hot. None is kept: each moved some corner further off, and with all three the unit case in which the step fit repeats the full fit's step fails (its error settles within one cycle); the rows stay missed at the CI figures (signoff/pending). Left: the start's pull-in at ff (the curve to half a ring period and the ring's release time), and at tt a 0.3 to 0.5 ps residue against the sampler's turn-over that decides the trim at cycle 10; the fitted decay moves up to 12% for 0.1 ps at one cycle (ss_cold). doc/model.md has the table. |
| With CTRL.auto_relock clear, a loss of lock or of REF while tracking left sl_ctrl in TRACK with acquiring cleared, so SYNC was never pulsed again and the trim walked to a rail (C4). | Only the auto-relock path realigned the divider. | A loss of lock or of REF while tracking always relocks from the held codes (injection settle, SYNC, acquisition); CTRL.auto_relock only adds up to two full searches after a failed acquisition (logic cases ref_stop_20_* from every divider start state, auto relock set and clear: relocked 79 cycles after REF returns, LOL seen; logic bench at d8f686c). |
| At ff_hot, N = 12, a divider start state left the band search one band low, the trim search ended within 16 codes of the top rail, and the band step and second trim search that followed took lock to 7.88 us against 6 (blocks bench, CI run on a clean clone of 115fcd6). | The band search kept the trim clear of the low rail only. | When the band above was refused only by the rail margin and the trim search ends in the top 16 codes, the band steps up with the trim at 16 and no second search: 5.192 us at ff_hot (blocks bench, signoff sim at d8f686c); logic cases narrow_* 7.884 to 5.196 us (tt fit). |
| A slip (DIV a ring period off REFB) was flagged by the phase window 144 to 528 REF cycles after it, against the 32 of C9 (logic cases, tt fit). | With the starve-line filter in, 32 equal decisions are normal, so only the phase window (a fourth tracking step the same way) and the 64-cycle DIV count remain, and a one-period slip keeps the count. | Attempt 1 (9d96980): a flop clocked by DIV samples REF, and four DIV edges in a row ahead of REF's rise end the lock: slips ahead caught in 6 cycles, no false LOL in 100,000 noisy cycles on the tt fit, but the blocks bench's model part at ff_hot reported sl_ctrl locked with the phase or count wrong from most divider states at N = 10, 12 to 15 and 17, because the model clocks sl_ctrl at REFB's time, where DIV sits in lock, not at the REF pin about 100 ps before it. Taken out (c75be0a); the ten slip cases are listed misses (tests/cases/logic_misses.txt, signoff/pending lol_slip). |
| The slip test of attempt 1 gave false locks in the model at ff_hot (blocks bench's model part). | The model clocked sl_ctrl at REFB's time, where DIV sits in lock, not at the REF pin: reproduced on 9d96980's RTL with the ff_hot fit of 115fcd6 (72 starts locked with the phase or count wrong). | The model clocks sl_ctrl ref_to_refb_ps (92 to 115 ps over the corners, a fit key the blocks bench writes) before REFB (3eb29cc), and the test is back (4f992f6): slips ahead flagged in 6 cycles; every N and start state locks on all five fits, model_long_lol 0 (sealock-bench model on the fits of 115fcd6 with the key added; blocks bench at ff_hot at 702ef29). Slips behind stay on the phase window (signoff/pending, lol_slip). |
| sl_retain passed one whole CKIN pulse after a ring reset with RETAIN high (sl_retain_start_pulse). Attempt: a stopped-clock detector (24 series on-fins into 15 fF) whose NAND with RETAIN drove a 3-fin pmos setting the second flop's slave. | Its node rose 0.3 V 2.0 to 4.4 ns after CKIN stopped and the enable fell inside the 32 ns reset (a deck of the cell at 1.5 GHz), but the glitch deck found no operating point at ss_cold with the force device in (with its gate held off, or removed, it solved; at 8 fins it still failed): it fights the slave's keeper; why Newton diverges was not read. | Left out. Not tried: sl_ctrl raising RETAIN a REF cycle before it resets the ring, so both flops pass the hold while CKIN still runs. |
| With one-fin ties on every net of the ring's pause latch, the noise chain deck found no operating point at ss_hot (noise bench, ss_hot, merged tree at 4e361a1: 'trouble with node pause'). | The tie holding the latch's y at VSS in reset (Nay): the same deck solved with that tie alone removed, or with the k5 tie alone removed, and failed with the x ties removed (hand runs of the deck). | Nay out first: then the loop's tuning deck and the noise bench's ISF deck found no operating point at ss_cold (CI run on a clean clone of f9dd961), and with Nay back and the k5 tie out both solved there and the noise chain deck at ss_hot too (hand runs of the three decks). The k5 tie is out: k5 floats only while the ring runs, not in a static state. |
| The first supply-step part compared the stepped chain against a second, unstepped run out to 28 ns: 1.27 CPU minutes at tt. | The reference run doubled the cost, while the start's drift with the filter in measured only 0.003 ps against the step's 0.06 ps. | The stepped run is compared against its own periods before the step and stops 15 ns after it: 0.66 CPU minutes. |
| The model followed a supply step for 600 cycles, so at ss_hot a LOL at cycle 536 left no room to relock (blocks bench at 6f51243). | The phase window's false LOL comes 344 to 536 cycles after a step that holds the ring. | 2000 cycles; a control with a zero step response holds lock over all of them (tests/test_model.cpp). The false LOL itself is open (signoff/pending, supply_step_false_lol). |
| `make hold` at ss_cold, N = 18, lost its injected edge in the pilot. | The +105 ps pilot point sat at 0.47 of the 222 ps ring period, so the pulse caught the edge from the far side, one period came out 122 ps, and the edge left the window the bench looks in. | The pilot keeps within 0.4 of a ring period and the placed run within 0.42: at least 70.1 ps early and 58.2 ps late there, both lower bounds (sealock-bench hold at c47145f). |
| The blocks bench took 9.4 to 11.6 CPU minutes a corner after its alignment runs were shortened, against 6 (c47145f, one corner at a time on a loaded machine). | The ring decks run at a 1 ps maximum step, 2.8 CPU s a simulated ns (5.2 with the divider); a new transient's start costs only 0.46 s, so joining the three N in one transient saves nothing. | A 2 ps step cut the alignment part by 35% (4.29 to 2.79 CPU minutes at tt) and moved skew and pull by up to 0.09 ps and the path delays by 0.2 ps; 0.5 ps agreed with 1 ps within 0.02 ps. Not adopted (signoff/pending, blocks_cpu). |
| buffer_mm on the real chain started with `uic` and initial conditions from the chain's operating point: VCP jumped to 1.0 V and the ring barely ran (branch i14-mm, tt). | In the `uic` start the chain's supply node began at 0 V, so its capacitors to VDD and the device charges began from zero. | The chain on its own constant supply, the deck solving its own operating point (branch i14-mm, 1e9dcbb, not merged: signoff/pending, mismatch_real_chain). |
| The first `make wires` (one signoff run a bench over the five corners, at c1388bc) lost every row of blocks, of the loop's DJ, duty, power and step rows, and of sampler_mm at all five corners, because one corner gave no value. | signoff writes no value of a row that one of its corners did not measure. | One signoff run for each bench and corner; the rows a run did not measure go into build/wires/no_value.csv with signoff's reason and print as "no value" in the table (doc/gen/wire_loads.cpp --no-value, tests/test_wire_loads.cpp); the target fails after the table is written (aa2ceca). |
| At 0.30 fF the blocks bench gave no value at ss_hot (the chain's band-10 deck found no operating point, 'trouble with node f1') and at ff_cold (the alignment's N = 18 path deck, singular matrix at the band DAC's gates g9 and g12), each after gmin and source stepping failed (make wires at aa2ceca). | Not the load: the ss_hot deck failed the same way with cwire set back to 0.15 fF; the band chosen at 0.30 fF (band 10) was not the one the normal run met. A plain Newton start diverged and the steppings that followed failed (hand runs of both decks). | Both decks start from gmin stepping (`.option noopiter`, f9a9e8e), as the glitch deck does: the two hand runs solved at both loads, blocks at ff_cold, 0.30 fF, then measured every row (range 1.922 to 5.856 GHz, lock 4.456 us), and blocks at ss_hot, 0.15 fF, with the chain change gave the CI run's figures to four digits (signoff sim in a clone). At ss_hot, 0.30 fF the divider and the alignment still fail (signoff/pending, wire_loads_ss_hot_blocks). |
| buffer_mm with the whole chain (bias, trim DAC, band DAC on static pins) in the ring's transient, sl_fsdac mismatched: the transient's operating point failed ('timestep too small' after gmin and source stepping, singular matrix at the band DAC's switch gates xfsdac.g3, g4 and g13) at ss_cold seed 14, ss_hot seed 5 and ff_cold seed 26; tt and ff_hot ran, at 5.07 and 5.17 CPU minutes (signoff sim at each corner, uncommitted tree on c1388bc). | Why Newton fails with the ring and the chain together was not read; the chain's own operating point (buffer_mm_bias.sp) solves for every seed at every corner. | Each seed's chain is solved on its own (0.2 CPU s) and the ring runs on VCP and VCN held at that operating point: duties at tt within 0.04% of the whole-chain run (49.40 to 53.05% against 49.36 to 53.07%), 3.0 to 3.1 CPU minutes a corner on a loaded machine, every corner met (signoff sim at each corner). The chain's response to the ring's kick is not in the transient. |
| glitch on the real chain stopped on 'timestep too small' at 2.5 to 4 ps steps (nodes filt, then the bias's disable and f2, tt; branch i14-mm). | Not read beyond the nodes named; driving the static pins directly cured the filt case only, and xmu = 0.45 made it worse. | Open: at 1 ps steps the bench runs (0 runts) but takes 5.25 CPU minutes against 2.5. |
| The range at the passives' crossings: ss_hot with rscale = cscale = 0.85 starts at 2.62 GHz, ff_cold with 1.15 reaches 4.53 GHz with 1.01% overlap (make crossings at fd2fd3d). | Every current followed 1/R (the trim DAC's legs copied a fixed threshold step over their own resistors), and the bias adds about 17% from cold to hot while the ring runs 26% faster at ss than at ff for a given current: band 0 spreads 1.745 times over the nine cases against the 1.67 that the trim and band span allow. | Three attempts on branch i14-cross, scored from operating points of bias, trim DAC and band DAC at the nine cases and then the chain part. Attempt 1: the legs copy a degenerated copy of the core current (the resistor spread cancels in the ratio), the unit's resistor 13 kohm plus a 4-fin triode: ss_hot R0.85 2.361 GHz, ss_cold R0.85 2.321. Attempt 2: with a cascode on the copy mirror (operating points only): the spread came back to 1.58 to 1.69 and ff_hot's overlap fell to 1.08%; not kept. Attempt 3, attempt 1 re-centred (copy 15.54 kohm, share 10.3 kohm): ff_cold R1.15 1.618 to 4.917 GHz, overlap 1.53%; the five normal corners' range, overlap and lock met (blocks bench at each) and the loop locked at tt and ss_hot; but ITRIM's supply sensitivity rose 0.16 to 0.21% per % of VDD, which would take S at DC at ff_cold to about +0.31, and supply, noise, glitch and mismatch were not run on it, so it is not merged (signoff/pending, crossing_ss_passives). |
| With the planted retain_latch_phase patch (deliberate test bug), the glitch deck found no operating point at ss_cold, so glitch_free gave no value there and the fault was not caught (CI run on a clean clone of 333c937, and again at 5b71b54). | The patched enable latch holds at DC (CKIN low closes its feedback), and ngspice's first plain Newton iteration from zero left every node at NaN at ss_cold with the 4.5 GHz bias; the gmin and source steppings that followed started from those NaNs and failed too (hand runs of the deck's operating point at ss_cold: with `noopiter`, dynamic gmin stepping solved it). | The glitch deck starts its operating point from gmin stepping (`.option noopiter`), a solver setting, with no hold and no shunt. glitch at the five corners, one at a time (signoff sim, uncommitted tree on 5b71b54): unpatched 0 runts at each; patched 50 (tt), 50 (ss_cold), 67 (ss_hot), 32 (ff_cold), 50 (ff_hot). |

## CI's CPU time

Each bench was cut by levers measured against its own figures, at tt and one or two extreme corners, with the
machine loaded by other runs (load average 4 to 13 on eight cores), so the CPU figures below are before and after
pairs run back to back, not figures of a bench running alone.

| Failure | Cause | Fix |
|---|---|---|
| The blocks bench's chain and divider parts took 10.75 (tt) to 11.61 (ss_cold) CPU minutes with the model part, against a share of about 3.2 beside the alignment (61d8690 and f9f269f, before and after). | 49.8k time points a corner on a 247-device deck: 74 of the devices were sl_inj's, held off through every chain run, and the first table run's windows were sized for a ring 0.75 times tt's frequency. | The held-off injector's load (its two switches on NINJ held off, NINJ's capacitor, its VCN gates summed) stands in for the cell in the chain part, frequencies within 0.001% of the whole cell's; the first run's windows are sized at 0.85 (61d8690): with the divider's f_lo run at 4 ps, 6.37 (tt) to 8.72 (ss_cold) CPU minutes, every f_ghz within 0.006%, kicks within 0.084 ps. Still over the share. |
| Table windows settling 1.5 ns after a code step in place of 2.0 ns. | At ss_hot a trim step had not settled: -0.084 to +0.092% against -0.028 to +0.030% at 2.0 ns. | Not kept (band steps alone at 1.5 ns stay within 0.022% but save about 4%). |
| Table windows of about 6 periods in place of 7.2. | Accurate within 0.025%, but a window then holds the six edges the period fit needs at least, so one short window would fail the bench. | Not kept. |
| The chain's step changed between 3.0 and 3.14 ps. | Bands 14 and 15 moved 0.07 to 0.10% at tt. | Not kept: the table's steps stay. |
| The row's trims 64 and 128 read from the kick windows. | The carry's disturbance has not settled 0.8 ns after the step: -0.034 and -0.046% in frequency, -0.05% in ITRIM. | Not kept. |
| Kick windows of 8 periods in place of 10. | Kicks moved up to 0.068 ps for about 2% of the chain part. | Not kept. |
| The divider's f_lo run at a 6 ps step. | 'Timestep too small' where CK stops for the pause; 4.5 ps ran at tt. | 4 ps (f9f269f). |
| The divider's f_lo run at 4 ps stopped on 'timestep too small' at ff_cold (node xck1.n_m0_d at 2.35 ns), so the blocks bench failed there (CI run on a clean clone of 1063643, stopped once it had failed). | The 4 ps step was tried at tt, ss_cold and ff_hot only. | Back to 3 ps, as every earlier CI run had it. |
| The alignment's N = 16 tune run at 2 ps stopped on 'timestep too small' at ff_cold (node itrim at 2.26 ns) in the same CI run. | The 2 ps step was tried at tt, ss_cold and ff_hot only. | A ring run that stops on its time step runs again at 1 ps, and a tune run's ring keeps that step for its later runs (align_step_retry in the log). |
| The supply-step part with the injector's load in place of the cell. | The supply couples into VCN through the injector's devices: the step's response moved 1 to 5% for 11% less CPU. | Not kept: that part keeps the whole cell. |
| The loop bench took 24 to 25 CPU minutes a corner (tt, ss_cold), of which the closed-loop transient 18.4 to 21.2, against a share of 11. | On this machine the transient costs about 44 to 49 CPU s a REF cycle loaded (98 s for two cycles at a load of 2), against the 21 s measured earlier: 71.5k time points of a 560-device deck, fixed by the bench's definition (22 cycles, 200 steps a ring cycle). | The logic's d_cosim library is built at -O0 (24.7 to 19.7 CPU s) and the first whole-core tuning run stops where its REF edge would begin (45 to 39 CPU s), every printed figure identical at tt and ss_cold (81eac23, bc563c4). Still over the share. |
| Shorter tuning windows, a curve run without its last two injections, and the curve's period taken from settled edges. | The step comparison's settling and peak move 0.16 to 0.88 points for 50 ppm of tuned frequency and 0.11 points for 0.1% of the trim step, and at tt the corrected trim before rounding is 59.506, so 2 ppm flips the code. | Not kept; the -28 and +46 ps injections' removal left settle and peak unchanged at tt and ss_cold but was not run at the other corners. |
| The supply bench took 5.4 to 5.9 CPU minutes a corner loaded, against a share of 2. | About 38% of it is the injector's beta (corner_beta: a tune from a fixed 100 uA, then four injections at a 1 ps step, 15.3k time points, 2.8k more at the fast corners). | The 20 MHz fit runs over 0.92 of a ripple period (72abc59): 7.5% fewer points in the ripple run, S within 0.0027. Two attempts not kept: DC runs of 4 ns (S at DC moved 0.0018 at ss_cold), and a 4.46 ps step (no consistent saving). Not done: corner_beta started from the chain's measured ITRIM. |
| The noise bench took 6.8 (ss_hot) and 7.7 (ss_cold) CPU minutes loaded, against a share of 3. | Its 50 kicks waited up to a whole period past their 1.5-period gap (93 ring periods at ss_hot), and its search runs fitted 10 periods. | Kicks in the order that lands each soonest, at least 1.25 periods apart (about 64 periods), and search runs of 7 periods (1f584f8): 13 to 20% less, rj_ps within 0.008 ps. |
| glitch took 4.5 to 5.3 CPU minutes loaded, against 2.5. | Its 16-phase ring runs were bound by a 1 ps maximum step; 2 ps stopped on 'timestep too small' as the ring started (xring.p1, tt). | 1.5 ps, with a stopped run run again at 1 ps (9a7415d): 29 to 38% less, 0 runts, the retain_latch_phase fault still 50 runts at tt and ss_cold. |
| sampler_mm took 3.3 to 4.4 CPU minutes loaded, against 2. | Its pacing breakpoints made most of a run's points (each restarts the step at 0.1 to 0.2 ps). | Breakpoints thinned (cdaba48): 5,100 to 3,395 points a seed, offset_ps within 0.031 ps. Breakpoints 6 ps apart over the rising span, or only from 31 ps on, changed decisions by up to 0.24 ps; 20 ps apart around the falls stopped on 'timestep too small'. Not kept. |
| buffer_mm took 5.0 to 5.2 CPU minutes loaded, against 2. | Its duty runs counted 7 periods at a 1 ps step where each period's duty agrees within 0.002 point. | Tuning at 1.5 ps, duty over 5 periods at 2 ps, with a seed that rises fewer than 5 times run again over 7 (6a24245, 8c7087e): 42 to 44% less, every seed's duty within 0.015 point. Five periods without the rerun failed at ss_cold seed 20. |
| The alignment part took 9.3 (tt) to 12.3 (ss_cold) CPU minutes loaded, against a share of about 2.2 beside the chain, divider and model parts. | Its ring decks ran at a 1 ps maximum step, and its injection, path, tune and ramp runs each ran a few periods longer than their figures use. | The 2 ps step (V5) and shorter runs (3a0f175, b0fa0be): 5.8 (tt), 6.0 (ff_hot) and 7.6 (ss_cold) CPU minutes, the pull and skew within 0.05 ps of the 1 ps runs but for the step's own shift (up to 0.15 ps at N = 16, tt). Still over the share. |
| The alignment's N = 10 tune run at ss_cold found no operating point at 54.633 uA, at 2 ps and at 1 ps alike, where 54.631 uA had solved (gmin and source stepping and the transient's own operating point failed, singular at the band DAC's gates g5 and g6). | Those gates are held only through pass gates that carry no current, so the matrix is near singular whatever the step (C7). | A 1 Tohm shunt on every node of the alignment deck (3e4afda): it solves, and the path deck's edges moved at most 0.0016 ps at tt. The cells still leave those gates without a DC path (cell_operating_points). |
| Injections three periods apart in place of four, read two periods on. | REF's fall moves the ring by 0.06 ps (N = 16) to 0.17 ps (N = 10) about a period later, which then lands after the edge the next injection is measured from: the N = 10 and 18 zeros moved -0.10 ps and a correction at -50 ps +0.15 ps at tt. | Not kept. |
| The path run's REF at 6.5 periods in place of 9. | The REFB copy's delay follows the ring's phase through VCN, so REF must sit a whole number of periods from its old place: copy_to_clock_ps moved 0.59 ps. | 6 periods. |
