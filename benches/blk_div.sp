* sl_div block bench
.include corner.sp
.include cells.sp
.include params.sp
.include kit.sp

* Timing from the parameters, REF period is n CK periods
.param tck={1/fck}
.param tref={n/fck}
.param ton={0.5/fck-15p}
.param refon={0.5*n/fck-15p}
.param tr0={0.5n+phref/fck}
.param trel={1n+relcyc/fck}
.param tsync={tr0+1.5*tref}
.param tstop={tr0+3.2*tref+1n}
.param trst={tstop-1n}
.param tgo={tstop+gap*20n}
.param tsync2={tr0+(floor((tgo+2n-tr0)/tref)+1.5)*tref}
.param tmeas={tsync*(1-gap)+tsync2*gap}
.param tend={tmeas+4.7*tref}

* Modulus bits
.param b0={n-2*floor(n/2)}
.param b1={floor(n/2)-2*floor(n/4)}
.param b2={floor(n/4)-2*floor(n/8)}
.param b3={floor(n/8)-2*floor(n/16)}
.param b4={floor(n/16)}

VDD vdd 0 {vdd}
* divider on its own supply, for its power
VDDD vdd_div 0 {vdd}
VN0 n0 0 {b0*vdd}
VN1 n1 0 {b1*vdd}
VN2 n2 0 {b2*vdd}
VN3 n3 0 {b3*vdd}
VN4 n4 0 {b4*vdd}

* Clock through two kit inverters, stopped low for 20 ns in the reset run
VCK ckp 0 PULSE(0 {vdd} {tck} 15p 15p {ton} {tck})
Bck cks 0 V = (time > tstop && time < tgo) ? 0 : v(ckp)
Xck1 0 vdd cks ckm INVx2_ASAP7_75t_R
Xck2 0 vdd ckm ck INVx2_ASAP7_75t_R

* Reference, buffered like the injector's REFB
VREF refp 0 PULSE(0 {vdd} {tr0} 15p 15p {refon} {tref})
Xrf1 0 vdd refp refm INVx2_ASAP7_75t_R
Xrf2 0 vdd refm refb INVx2_ASAP7_75t_R

* SYNC rises on a falling REF edge and lasts one REF period
VSY syncp 0 PWL(0 0 {tsync} 0 {tsync+15p} {vdd} {tsync+tref} {vdd} {tsync+tref+15p} 0
+ {tsync2} 0 {tsync2+15p} {vdd*gap} {tsync2+tref} {vdd*gap} {tsync2+tref+15p} 0)
Xsy1 0 vdd syncp syncm INVx2_ASAP7_75t_R
Xsy2 0 vdd syncm sync INVx2_ASAP7_75t_R

* Reset at start, and around the clock stop in the reset run
VRS rstp 0 PWL(0 {vdd} {trel} {vdd} {trel+15p} 0 {trst} 0 {trst+15p} {vdd*gap} {tgo+2n} {vdd*gap} {tgo+2n+15p} 0)
Xrs1 0 vdd rstp rstm INVx2_ASAP7_75t_R
Xrs2 0 vdd rstm rst INVx2_ASAP7_75t_R

Xdut vdd_div 0 ck rst sync refb n0 n1 n2 n3 n4 div sl_div

* DIV load: wire and the sampler's input
Cdiv div 0 1f
Xld 0 vdd div divl INVx2_ASAP7_75t_R

.csparam vsupply={vdd}
.csparam fck={fck}
.csparam tmeas={tmeas}
.csparam tstop={tstop}
.csparam tgo={tgo}
.csparam gap={gap}

.option method=trap
.tran 0.5p {tend} 0 {tstep}

.control
run
let vh = vsupply/2
let tk = 1/fck

* REFB edge that takes the arm, and the CK edge nearest it
meas tran trefb WHEN v(refb)=vh RISE=1 TD=$&tmeas
meas tran tck0 WHEN v(ck)=vh RISE=1 TD=$&trefb
if (tck0 - trefb) > tk/2
  let tnear = tck0 - tk
else
  let tnear = tck0
end

* DIV's rises from two periods after REFB
let tfrom = trefb + 2*tk
meas tran td1 WHEN v(div)=vh RISE=1 TD=$&tfrom
meas tran td4 WHEN v(div)=vh RISE=4 TD=$&tfrom
meas tran tf1 WHEN v(div)=vh FALL=1 TD=$&td1
let tlaunch0 = td1 - tk
meas tran tlaunch WHEN v(ck)=vh RISE=1 TD=$&tlaunch0

* Figures
let reload_edges = floor((tlaunch - tnear)/tk + 0.5)
let t_ck_to_div_ps = (td1 - tlaunch)*1e12
let n_measured = (td4 - td1)/3/tk
let duty_pct = 100*(tf1 - td1)/((td4 - td1)/3)
let refb_phase = (trefb - tnear)/tk
meas tran idiv AVG i(VDDD) FROM=$&td1 TO=$&td4
let power_uw = -idiv*vsupply*1e6
echo "n_measured = $&n_measured"
echo "duty_pct = $&duty_pct"
echo "reload_edges = $&reload_edges"
echo "t_ck_to_div_ps = $&t_ck_to_div_ps"
echo "refb_phase = $&refb_phase"
echo "power_uw = $&power_uw"

* Reset run: DIV and the dynamic nodes while CK is stopped
if gap > 0.5
  let tq1 = tstop + 1n
  let tq2 = tgo - 0.1n
  meas tran div_max_v MAX v(div) FROM=$&tq1 TO=$&tq2
  meas tran q0a FIND v(xdut.q0b) AT=$&tq1
  meas tran q0z FIND v(xdut.q0b) AT=$&tq2
  meas tran q3a FIND v(xdut.q3b) AT=$&tq1
  meas tran q3z FIND v(xdut.q3b) AT=$&tq2
  meas tran pha FIND v(xdut.phase) AT=$&tq1
  meas tran phz FIND v(xdut.phase) AT=$&tq2
  meas tran fqa FIND v(xdut.fqb) AT=$&tq1
  meas tran fqz FIND v(xdut.fqb) AT=$&tq2
  let node_drift_mv = abs(q0z-q0a)
  if abs(q3z-q3a) > node_drift_mv
    let node_drift_mv = abs(q3z-q3a)
  end
  if abs(phz-pha) > node_drift_mv
    let node_drift_mv = abs(phz-pha)
  end
  if abs(fqz-fqa) > node_drift_mv
    let node_drift_mv = abs(fqz-fqa)
  end
  let node_drift_mv = 1000*node_drift_mv
  echo "div_in_reset_max_v = $&div_max_v"
  echo "node_drift_mv = $&node_drift_mv"
end
.endc
.end
