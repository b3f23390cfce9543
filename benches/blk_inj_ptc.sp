* injector phase-transfer curve
.include corner.sp
.include cells.sp
.include params.sp
.include kit.sp
.option method=trap
.param shift=0 en_level=0

* ring stand-in until the ring cell lands
.subckt standin_ring VDD VSS VCP VCN N3 CKDIV
X1 VDD VSS VCP VCN n5 n1 t1 standin_stage
X2 VDD VSS VCP VCN n1 n2 t2 standin_stage
X3 VDD VSS VCP VCN n2 N3 t3 standin_stage
X4 VDD VSS VCP VCN N3 n4 t4 standin_stage
X5 VDD VSS VCP VCN n4 n5 t5 standin_stage
Nbp CKDIV t2 VDD VDD pmos_lvt l=20n nfin=3
Nbn CKDIV t2 VSS VSS nmos_lvt l=20n nfin=3
Cb CKDIV VSS {cwire+0.5f}
.ends
.subckt standin_stage VDD VSS VCP VCN IN OUT TAP
N1 p VCP VDD VDD pmos_lvt l=20n nfin=4
N2 OUT IN p VDD pmos_lvt l=20n nfin=8
N3 OUT IN q VSS nmos_lvt l=20n nfin=8
N4 q VCN VSS VSS nmos_lvt l=20n nfin=4
N5 TAP OUT VDD VDD pmos_lvt l=20n nfin=2
N6 TAP OUT VSS VSS nmos_lvt l=20n nfin=2
Cp p VSS {cwire}
Cq q VSS {cwire}
Co OUT VSS {cwire}
Ct TAP VSS {cwire}
.ends

* supply and ideal bias diodes
vdd vdd 0 {vdd}
ivcn vdd vcn {ibias}
Nbias_n vcn vcn 0 0 nmos_lvt l=20n nfin=4
ivcp vcp 0 {ibias}
Nbias_p vcp vcp vdd vdd pmos_lvt l=20n nfin=4

* ring, started by a kick
xring vdd 0 vcp vcn ninj ckdiv standin_ring
.ic v(xring.n1)=0

* REF and EN through kit inverters
vref_source ref_source 0 pulse({vdd} 0 {tref+shift} 15p 15p 2n 4n)
xref_driver 0 vdd ref_source ref INVx2_ASAP7_75t_R
ven_source en_source 0 {vdd-en_level}
xen_driver 0 vdd en_source en INVx2_ASAP7_75t_R

* injector, REFB loaded by sampler clock and divider input
xinj vdd 0 ref en vcn ninj refb sl_inj
xload1 0 vdd refb load1 INVx1_ASAP7_75t_R
xload2 0 vdd refb load2 INVx1_ASAP7_75t_R

.csparam toff1={toff1}
.csparam toff2={toff2}
.csparam toff3={toff3}
.csparam toff4={toff4}
.csparam toff5={toff5}
.csparam toff6={toff6}
.csparam toff7={toff7}
.csparam toff8={toff8}
.csparam toff9={toff9}
.csparam toff10={toff10}
.csparam tstop={tstop}
.csparam settle={settle}

.tran 0.5p {tstop}
.control
set failed = 0

* keep results in the constants plot across runs
setplot const
let t_refb = 0
let t_replica = 0
let t_instant = 0
let t_fall = 0
let t_n2 = 0
let t_late_free = 0
let period = 0
let td_late = 0
let corr = vector(2)
let zero = 0
let en_off_shift = 0
let ptc = vector(10)
let offsets = vector(10)

* run free, injector off
run
let m_refb = -1
let m_replica = -1
let m_instant = -1
let m_a = -1
let m_b = -1
meas tran m_refb when v(refb)=0.35 rise=1
meas tran m_replica when v(xinj.replica)=0.35 fall=1
meas tran m_instant when v(xinj.instant)=0.35 rise=1
meas tran m_a when v(ninj)=0.35 fall=1 td=1n
meas tran m_b when v(ninj)=0.35 fall=2 td=1n
let t_refb[0] = m_refb
let t_replica[0] = m_replica
let t_instant[0] = m_instant
let period[0] = m_b - m_a
let td_fall = m_instant - period/2
let m_fall = -1
meas tran m_fall when v(ninj)=0.35 fall=1 td=$&td_fall
let t_fall[0] = m_fall
let td_n2 = m_fall - period/2
let m_n2 = -1
meas tran m_n2 when v(xring.n2)=0.35 rise=1 td=$&td_n2
let t_n2[0] = m_n2
let td_late[0] = m_fall + settle - period/2
let m_late = -1
meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
let t_late_free[0] = m_late
if m_late < 0 | m_fall < 0 | m_n2 < 0 | m_instant < 0 | m_a < 0
  set failed = 1
end
if time[length(time)-1] < tstop*0.999
  set failed = 1
end

* move REF by 10 ps with EN low: the ring must not see it
let shift_now = t_fall + 10e-12 - t_instant
alterparam shift = $&shift_now
reset
run
let m_late = -1
meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
if m_late < 0
  set failed = 1
end
let en_off_shift[0] = (m_late - t_late_free)*1e12

* find the zero of the curve against the instant node
alterparam en_level = {vdd}
foreach side 0 1
  let shift_now = t_fall + (4*$side - 2)*1e-12 - t_instant
  alterparam shift = $&shift_now
  reset
  run
  let m_late = -1
  meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
  if m_late < 0
    set failed = 1
  end
  let corr[$side] = m_late - t_late_free
end
let zero[0] = -2e-12 - 4e-12*corr[0]/(corr[1] - corr[0])

* sweep the offsets from the effective instant
let offsets[0] = toff1
let offsets[1] = toff2
let offsets[2] = toff3
let offsets[3] = toff4
let offsets[4] = toff5
let offsets[5] = toff6
let offsets[6] = toff7
let offsets[7] = toff8
let offsets[8] = toff9
let offsets[9] = toff10
foreach index 0 1 2 3 4 5 6 7 8 9
  let toff_now = offsets[$index]
  let shift_now = t_fall + toff_now + zero - t_instant
  alterparam shift = $&shift_now
  reset
  run
  let m_late = -1
  meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
  if m_late < 0
    set failed = 1
  end
  if time[length(time)-1] < tstop*0.999
    set failed = 1
  end
  let ptc[$index] = (m_late - t_late_free)*1e12
  let magnitude = abs(offsets[$index])*1e12
  let value = ptc[$index]
  set magnitude = "$&magnitude"
  if offsets[$index] < 0
    echo "ptc_m{$magnitude}_ps = $&value"
  else
    echo "ptc_p{$magnitude}_ps = $&value"
  end
end

* slopes at 5 ps either side
let beta_late = 0
let beta_early = 0
foreach index 0 1 2 3 4 5 6 7 8 9
  if abs(offsets[$index] + 5e-12) < 1e-13
    let beta_late = ptc[$index]/(offsets[$index]*1e12)
  end
  if abs(offsets[$index] - 5e-12) < 1e-13
    let beta_early = ptc[$index]/(offsets[$index]*1e12)
  end
end
let inj_delay_ps = (t_instant - zero - t_refb)*1e12
let inj_replica_ps = (t_replica - t_refb)*1e12
let inj_extra_ps = inj_delay_ps - inj_replica_ps
let ring_n2_n3_ps = (t_fall - t_n2)*1e12
let f_ghz = 1e-9/period
echo "beta_early = $&beta_early"
echo "beta_late = $&beta_late"
echo "inj_delay_ps = $&inj_delay_ps"
echo "inj_replica_ps = $&inj_replica_ps"
echo "inj_extra_ps = $&inj_extra_ps"
echo "ring_n2_n3_ps = $&ring_n2_n3_ps"
echo "f_ghz = $&f_ghz"
let inj_zero_ps = zero*1e12
echo "inj_zero_ps = $&inj_zero_ps"
echo "en_off_shift_ps = $&en_off_shift"
echo "ptc_failed = $failed"
.endc
.end
