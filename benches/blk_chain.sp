sealock tuning chain: bias, trim DAC, band DAC and ring with its loads
* Codes step within one run (codes.sp), and the supply may carry a ripple or a step (params.sp). The injector loads the
* ring as in sl_core (loads.sp): the whole cell, or, where it is held off, its switches on NINJ and its gates on VCN,
* 3 devices for 74, with the frequencies within 0.001%. The divider and the retain gate load CKDIV and CKBUF through
* copies of every device that their clock drives (loads.sp), each with its channel tied to its own rail: the whole
* cells cost four times the chain's CPU time, and their floating dynamic nodes stop the cold corners' operating point.
.include corner.sp
.include kit.sp
.include cells.sp
* no supply step unless params.sp sets one (a later .param replaces these)
.param supply_step=0 supply_at=1
.include params.sp
.include codes.sp
* The cold corners' operating point needs far more Newton iterations than the default 100
.options method=trap itl1=5000
* The operating point starts from gmin stepping (noopiter), as in the glitch deck: with 0.30 fF wire loads at
* ss_hot, the band-10 code's plain Newton start left gmin and source stepping to fail ('trouble with node f1')
.option noopiter

* supply, rippled from tripple on when ripple is not zero, and stepped by supply_step at supply_at (100 ps edge)
Vdd vdd vdd_step dc {vdd} sin({vdd} {ripple} {fripple} {tripple})
Vdd_step vdd_step 0 PWL(0 0 {supply_at} 0 {supply_at+100p} {supply_step})

* static pins through 1 kohm to a rail, as the logic on the same supply drives them
Rbias_en vdd bias_en 1k
Rref 0 ref 1k
Rinj_en 0 inj_en 1k
Rpause 0 pause 1k
* starve-line filter: bypassed (filt=0) for the tables, in (filt=1) for the supply runs
Vfilt filt_source 0 {filt*vdd}
Rfilt filt_source filt 1k

* ring reset released after 200 ps
Vrst rst_code 0 PWL(0 1 200p 1 215p 0)
Brst rst_source 0 V=v(rst_code)*v(vdd)
Rrst rst_source rst 1k

* bias and tuning chain; Vitrim reads the current the band DAC draws
Xbias vdd 0 bias_en vbn sl_bias
Xtrim vdd 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim_dac sl_trimdac
Vitrim itrim itrim_dac 0
Xfsdac vdd 0 itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 filt vcp vcn sl_fsdac

* ring and the cells it drives
Xring vdd 0 vcp vcn pause rst ninj ckdiv ckbuf sl_ring
* the injector (the whole cell, or with EN low only its held-off switches on NINJ and its gates on VCN),
* then the divider's and retain gate's clock inputs (loads.sp)
.include loads.sp

.tran {tmax} {tstop} 0 {tmax}
.control
run
wrdata chain.txt v(ninj) v(vdd) v(ckbuf) i(vitrim) v(vbn) v(vcn) v(itrim)
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
