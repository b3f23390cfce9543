* injector phase-transfer curve on the ring
.include corner.sp
.include cells.sp
.include params.sp
.option method=trap
.param shift=0 en_level=0

* expected period, REF edge after the bias and ring settle
.param fest={2e9*1.07**band*(1+trim*0.00035)}
.param tref={1n+3/fest}
.param tstop={tref+5.5/fest}
* sampler balance minus its replica delay, from the sampler bench
.param sampler_skew=2.0p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* trim DAC stand-in, ideal sink
itrim itrim vss {imin*(1+trim*0.00038)}

* band code, thermometer
vf1 f1 0 {band>=1 ? vdd : 0}
vf2 f2 0 {band>=2 ? vdd : 0}
vf3 f3 0 {band>=3 ? vdd : 0}
vf4 f4 0 {band>=4 ? vdd : 0}
vf5 f5 0 {band>=5 ? vdd : 0}
vf6 f6 0 {band>=6 ? vdd : 0}
vf7 f7 0 {band>=7 ? vdd : 0}
vf8 f8 0 {band>=8 ? vdd : 0}
vf9 f9 0 {band>=9 ? vdd : 0}
vf10 f10 0 {band>=10 ? vdd : 0}
vf11 f11 0 {band>=11 ? vdd : 0}
vf12 f12 0 {band>=12 ? vdd : 0}
vf13 f13 0 {band>=13 ? vdd : 0}
vf14 f14 0 {band>=14 ? vdd : 0}
vf15 f15 0 {band>=15 ? vdd : 0}

* reset released at 0.4 ns through 2 kohm, PAUSE held low
vrst rst_source 0 pwl(0 {vdd} 0.4n {vdd} 0.415n 0)
rrst rst_source rst 2k
vpause pause_source 0 0
rpause pause_source pause 2k

* band DAC and ring
xdac vdd vss itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vcp vcn sl_fsdac
xring vdd vss vcp vcn pause rst ninj ckdiv ckbuf sl_ring

* bench inverter for drivers and loads
.subckt bench_inv VDD VSS A Y p=2 n=2
Np Y A VDD VDD pmos_lvt l=20n nfin={p}
Nn Y A VSS VSS nmos_lvt l=20n nfin={n}
Cy Y VSS {cwire}
.ends

* REF and EN through 2-fin inverters, 15 ps edges
vref_source ref_source 0 pulse({vdd} 0 {tref+shift} 15p 15p 2n 4n)
xref_driver vdd vss ref_source ref bench_inv
ven_source en_source 0 {vdd-en_level}
xen_driver vdd vss en_source en bench_inv

* injector under test
xinj vdd vss ref en vcn ninj refb sl_inj

* REFB loads: sampler clock and the divider's arm flop
xsampler vdd vss refb vss early sl_sampler
xarm_load vdd vss refb arm_load bench_inv p=2 n=2

* CKDIV loads: divider clock inverter and output flop clock gates
xck_load vdd vss ckdiv ck_load bench_inv p=2 n=3
nd2 dx ckdiv da vdd pmos_lvt l=20n nfin=2
nd1 da vss vdd vdd pmos_lvt l=20n nfin=2
nd4 dy ckdiv vdd vdd pmos_lvt l=20n nfin=2
nd5 dy dx db vss nmos_lvt l=20n nfin=2
nd6 db ckdiv vss vss nmos_lvt l=20n nfin=2
nd8 dq ckdiv dc vss nmos_lvt l=20n nfin=2
nd9 dc dy vss vss nmos_lvt l=20n nfin=2

* CKBUF load: retain flop and latch clock
xckbuf_load vdd vss ckbuf ckbuf_load bench_inv p=6 n=6

.csparam tstop={tstop}
.csparam fest={fest}
.csparam sampler_skew={sampler_skew}

* steps near 1/200 of the fastest period
.tran 0.8p {tstop} 0 0.8p
.control
set failed = 0
let offsets = vector(10)
let offsets[0] = -40e-12
let offsets[1] = -20e-12
let offsets[2] = -10e-12
let offsets[3] = -5e-12
let offsets[4] = -2e-12
let offsets[5] = 2e-12
let offsets[6] = 5e-12
let offsets[7] = 10e-12
let offsets[8] = 20e-12
let offsets[9] = 40e-12

* keep results in the constants plot across runs
setplot const
let t_refb = 0
let t_clock_rep = 0
let t_instant = 0
let t_fall = 0
let t_n2 = 0
let t_ckdiv = 0
let t_late_free = 0
let td_late = 0
let period = 0
let zero = 0
let xa = 0
let ca = 0
let xb = 0
let cb = 0
let xn = 0
let done = 0
let zero_residual = 0
let en_off_shift = 0
let t_late_off = 0
let en_static = 0
let ptc = vector(10)

* replica fall and REFB, EN high, REF at its default time
alterparam en_level = {vdd}
reset
run
let m_instant = -1
let m_refb = -1
let m_clock = -1
meas tran m_instant when v(xinj.replica)=0.35 fall=1
meas tran m_refb when v(refb)=0.35 rise=1
meas tran m_clock when v(xsampler.clock_div)=0.35 rise=1 td=$&m_refb
let t_instant[0] = m_instant
let t_refb[0] = m_refb
let t_clock_rep[0] = m_clock
if m_instant < 0 | m_refb < 0 | m_clock < 0
  set failed = 1
end

* run free, EN high, REF after the end
let far = tstop
alterparam shift = $&far
reset
run
let m_a = -1
let m_b = -1
let td_a = t_refb - 4/fest
meas tran m_a when v(ninj)=0.35 fall=1 td=$&td_a
meas tran m_b when v(ninj)=0.35 fall=3 td=$&td_a
let period[0] = (m_b - m_a)/2
if m_a < 0 | m_b < 0
  set failed = 1
end
if time[length(time)-1] < tstop*0.999
  set failed = 1
end

* free-running n3 fall nearest the replica fall, its n2 rise and CKDIV rise
let td_fall = t_instant - period/2
let m_fall = -1
meas tran m_fall when v(ninj)=0.35 fall=1 td=$&td_fall
let t_fall[0] = m_fall
let td_n2 = m_fall - period/2
let m_n2 = -1
let m_ckdiv = -1
meas tran m_n2 when v(xring.n2)=0.35 rise=1 td=$&td_n2
meas tran m_ckdiv when v(ckdiv)=0.35 rise=1 td=$&m_n2
let t_n2[0] = m_n2
let t_ckdiv[0] = m_ckdiv
let td_late[0] = m_fall + 3*period - period/2
let m_late = -1
meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
let t_late_free[0] = m_late
if m_late < 0 | m_fall < 0 | m_n2 < 0 | m_ckdiv < 0
  set failed = 1
end

* run free, EN low: static effect of EN
alterparam en_level = 0
reset
run
let m_late = -1
meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
if m_late < 0
  set failed = 1
end
let t_late_off[0] = m_late
let en_static[0] = (t_late_free - t_late_off)*1e12

* move REF onto the edge with EN low: the ring must not see it
let shift_now = t_fall + 10e-12 - t_instant
alterparam shift = $&shift_now
reset
run
let m_late = -1
meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
if m_late < 0
  set failed = 1
end
let en_off_shift[0] = (m_late - t_late_off)*1e12

* find the zero of the curve by secant steps from the replica's fall
alterparam en_level = {vdd}
foreach step 0 1 2 3 4 5
  if $step = 0
    let xn[0] = 0
  end
  if $step = 1
    let xn[0] = -10e-12
  end
  if $step >= 2
    let xn[0] = xb - cb*(xb - xa)/(cb - ca)
  end
  if done = 0
    let shift_now = t_fall + xn - t_instant
    alterparam shift = $&shift_now
    reset
    run
    let m_late = -1
    meas tran m_late when v(ninj)=0.35 fall=1 td=$&td_late
    if m_late < 0
      set failed = 1
    end
    let xa[0] = xb
    let ca[0] = cb
    let xb[0] = xn
    let cb[0] = m_late - t_late_free
    if $step >= 1 & abs(cb) < 0.05e-12
      let done[0] = 1
    end
  end
end
let zero[0] = xb
let zero_residual[0] = cb*1e12

* sweep the offsets from the effective instant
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
let beta_late = ptc[3]/(offsets[3]*1e12)
let beta_early = ptc[6]/(offsets[6]*1e12)
* REFB to the effective instant, against n2 rise to n3 fall
let inj_delay_ps = (t_instant + zero - t_refb)*1e12
let replica_delay_ps = (t_instant - t_refb)*1e12
let n3_delay_ps = (t_fall - t_n2)*1e12
* n2 leads REFB by this much when the sampler balances
let ckdiv_delay_ps = (t_ckdiv - t_n2)*1e12
let clock_replica_ps = (t_clock_rep - t_refb)*1e12
let n2_after_refb_ps = sampler_skew*1e12 + clock_replica_ps - ckdiv_delay_ps
let theta_ps = inj_delay_ps - n3_delay_ps - n2_after_refb_ps
let f_ghz = 1e-9/period
let inj_zero_ps = zero*1e12
echo "beta_early = $&beta_early"
echo "beta_late = $&beta_late"
echo "inj_delay_ps = $&inj_delay_ps"
echo "replica_delay_ps = $&replica_delay_ps"
echo "inj_zero_ps = $&inj_zero_ps"
echo "zero_residual_ps = $&zero_residual"
echo "n3_delay_ps = $&n3_delay_ps"
echo "ckdiv_delay_ps = $&ckdiv_delay_ps"
echo "clock_replica_ps = $&clock_replica_ps"
echo "n2_after_refb_ps = $&n2_after_refb_ps"
echo "theta_ps = $&theta_ps"
echo "f_ghz = $&f_ghz"
echo "en_off_shift_ps = $&en_off_shift"
echo "en_static_ps = $&en_static"
echo "ptc_failed = $failed"
.endc
.end
