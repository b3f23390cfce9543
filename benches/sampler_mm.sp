sealock sampler balance after either decision, searched within one run at the REF period
* The sampler remembers its last decision, so the balance is searched twice at once: x_after_win for trials
* that follow a decision for D, x_after_loss for trials that follow one for CLK. Each trial CLK rises once and D
* rises x ps after it at the sources; after the decision the search that owned the trial moves by its next
* halving step, later when D won. The first trial, and any trial that hands over to a lagging search, only
* sets a history (D far early or far late). The bench reads every edge at the ports, so the behavioural
* search sets nothing that is measured.
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include pace.sp
.option method=trap

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* CLK as REFB: a 3-fin inverter as sl_inj drives it, behind a kit inverter, and sl_div's REFB input as load
vclock_source clock_source 0 pulse(0 {vdd} {t_first+40p} 15p 15p {trial_period/2-15p} {trial_period})
xclock_input 0 vddb clock_source clock_b INVx1_ASAP7_75t_R
Nclock_p clock clock_b vddb vddb pmos_lvt l=20n nfin=3
Nclock_n clock clock_b 0 0 nmos_lvt l=20n nfin=3
xclock_load 0 vddb clock clock_load INVx1_ASAP7_75t_R

* D as DIV: a 3-fin inverter as sl_div's output stage, behind a kit inverter, and the logic's input as load
* The source is constant while the search moves, so x never changes under an edge.
bdata_source data_source 0 v = time < t_first ? 0 : vdd*(
+ min(max((time - t_first - trial_period*floor((time - t_first)/trial_period) - 40p - v(x)*1p)/15p, 0), 1)
+ - min(max((time - t_first - trial_period*floor((time - t_first)/trial_period) - 40p - v(x)*1p
+ - trial_period/2)/15p, 0), 1))
xdata_input 0 vddb data_source data_b INVx1_ASAP7_75t_R
Ndata_p data data_b vddb vddb pmos_lvt l=20n nfin=3
Ndata_n data data_b 0 0 nmos_lvt l=20n nfin=3
xdata_load 0 vddb data data_load INVx2_ASAP7_75t_R

* D's offset: far early in the history trial and in a trial that hands the next one to the search after a
* win, far late in one that hands it to the search after a loss, else the position of the search that owns it
bx x 0 v = time < t_first + trial_period ? x_early : (v(hand_now) > 0.5 ? x_early : (v(hand_now) < -0.5 ? x_late
+ : (v(after_win) > 0.5 ? v(x_after_win) : v(x_after_loss))))

* history and hand-over sampled 5 to 25 ps into each trial, before D moves, by 1 S into 1 pF
vsample_window sample_window 0 pulse(0 1 {t_first+5p} 2p 2p 16p {trial_period})
bhistory 0 after_win i = v(sample_window) * (v(q)/vdd - v(after_win))
bhand_now 0 hand_now i = v(sample_window) * (v(hand_next) - v(hand_now))

* end of each trial that a search owns, 45 to 27 ps before the end: its position moves by its next step (18 ps
* of current into 1 pF moves x by the step, in ps per volt) while its step count advances by one; the count
* moving under the step shrinks every step by the same factor, so each is still half the one before
vstep_window step_window 0 pulse(0 1 {t_first+2*trial_period-45p} 2p 2p 16p {trial_period})
bowned owned 0 v = abs(v(hand_now)) < 0.5 ? 1 : 0
bstep_win 0 x_after_win i = v(step_window) * v(owned) * (v(after_win) > 0.5 ? 1 : 0) * (v(q) > vdd/2 ? 1 : -1)
+ * x_step * pow(0.5, v(steps_after_win)) / 18
bstep_loss 0 x_after_loss i = v(step_window) * v(owned) * (v(after_win) > 0.5 ? 0 : 1) * (v(q) > vdd/2 ? 1 : -1)
+ * x_step * pow(0.5, v(steps_after_loss)) / 18
bcount_win 0 steps_after_win i = v(step_window) * v(owned) * (v(after_win) > 0.5 ? 1 : 0) / 18
bcount_loss 0 steps_after_loss i = v(step_window) * v(owned) * (v(after_win) > 0.5 ? 0 : 1) / 18

* hand-over, 20 to 4 ps before the end: the decision gives the next trial to the search after its own kind,
* unless that search already leads by two steps; then the next trial only sets the history the other needs
vplan_window plan_window 0 pulse(0 1 {t_first+trial_period-20p} 2p 2p 12p {trial_period})
blead lead 0 v = v(q) > vdd/2 ? v(steps_after_win) - v(steps_after_loss) : v(steps_after_loss) - v(steps_after_win)
bhand_next 0 hand_next i = v(plan_window) * ((v(lead) > 1.5 ? (v(q) > vdd/2 ? -1 : 1) : 0) - v(hand_next))

* state nodes, with leaks to their starts so the operating point is defined
cafter_win after_win 0 1p
chand_now hand_now 0 1p
chand_next hand_next 0 1p
cx_win x_after_win 0 1p
cx_loss x_after_loss 0 1p
csteps_win steps_after_win 0 1p
csteps_loss steps_after_loss 0 1p
rafter_win after_win 0 1e15
rhand_now hand_now 0 1e15
rhand_next hand_next 0 1e15
rx_win x_after_win x_win_start 1e15
rx_loss x_after_loss x_loss_start 1e15
rsteps_win steps_after_win 0 1e15
rsteps_loss steps_after_loss 0 1e15
vx_win_start x_win_start 0 {x_win_start}
vx_loss_start x_loss_start 0 {x_loss_start}

* cell under test, Q into the logic's input
xsampler vdd 0 clock data q sl_sampler
xq_load 0 vddb q q_load INVx1_ASAP7_75t_R

* pace.sp puts breakpoints 3 to 10 ps apart around every edge, so the step can grow to tmax in between
.tran 1p {t_first + trials*trial_period} 0 {tmax}
.control
run
wrdata trials.txt v(clock) v(data) v(q) v(xsampler.strobe) v(x_after_win) v(x_after_loss)
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
