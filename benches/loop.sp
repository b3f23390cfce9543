sealock closed loop on transistors with sl_ctrl in d_cosim
* The operating point is solved by the cells alone (no hold, no shunt), with the ring and divider in reset
* until the logic releases them at 100 ps.
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include ref.sp
.options method=trap

* supplies: the core's own, stepped by supply_step at supply_at with a 100 ps edge (params.sp; 0 V for the
* REF-step run), and the bench cells'
Vdd vdd 0 PWL(0 {vdd} {supply_at} {vdd} {supply_at+100p} {vdd+supply_step})
Vbench vddb 0 {vdd}

* reference through two kit inverters
Xrefa 0 vddb refsrc refa INVx2_ASAP7_75t_R
Xrefb 0 vddb refa ref INVx2_ASAP7_75t_R

* sl_ctrl, clocked on REF's falling edge, through d_cosim
.include logic.sp

Xcore vdd 0 ref ckout div early bias_en t0 t1 t2 t3 t4 t5 t6 t7
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 n0 n1 n2 n3 n4 sync pause ring_rst inj_en retain filt sl_core

* loads: the PHY's clock input, the logic's inputs
Cload ckout 0 20f
Xdivload 0 vddb div divload_y INVx2_ASAP7_75t_R
Xearlyload 0 vddb early earlyload_y INVx2_ASAP7_75t_R

* saved vectors: only what the bench reads, which keeps the run's memory small
.save v(ref) v(xcore.refb) v(div) v(early) v(ckout) v(xcore.ninj) vdd#branch
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xcore.xinj.replica) v(flag_locked) v(flag_lol) v(retain)

.tran {tmax} {tstop} 0 {tmax}
.control
* run.sp sets run_stop, run_first (the first REF rise), run_period and run_every (cycles a stage)
.include run.sp
* run in stages, echoing the REF cycle reached after each; a stop pauses the run and resume goes on
* from the same state
let next = run_first + run_every * run_period
stop when time > $&next
run
while next < run_stop
  let cycle = floor((next - run_first) / run_period + 0.5)
  let cycles = floor((run_stop - run_first) / run_period + 0.5)
  echo "sealock_progress: REF cycle $&cycle of $&cycles"
  delete all
  let next = next + run_every * run_period
  if next < run_stop
    stop when time > $&next
  end
  resume
end
wrdata loop.txt v(ref) v(xcore.refb) v(div) v(early) v(ckout) v(xcore.ninj) vdd#branch v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xcore.xinj.replica) v(flag_locked) v(flag_lol) v(retain)
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
