sealock ring supply and current sensitivity bench
.include corner.sp
.include cells.sp
.include params.sp
.option method=trap
.param kv=1 ki=1

* supplies, one for each block
Vring vddr 0 {vdd*kv}
Vdac vddd 0 {vdd*kv}
Vload vddl 0 {vdd*kv}
Vss vss 0 0

* trim DAC stand-in
Vitrim itrim itrimsink 0
Itrim itrimsink vss {ki*imin*(1+trim*0.00038)}

* band code, thermometer, at the 4 GHz setting
VF1 f1 0 {band>=1 ? vdd*kv : 0}
VF2 f2 0 {band>=2 ? vdd*kv : 0}
VF3 f3 0 {band>=3 ? vdd*kv : 0}
VF4 f4 0 {band>=4 ? vdd*kv : 0}
VF5 f5 0 {band>=5 ? vdd*kv : 0}
VF6 f6 0 {band>=6 ? vdd*kv : 0}
VF7 f7 0 {band>=7 ? vdd*kv : 0}
VF8 f8 0 {band>=8 ? vdd*kv : 0}
VF9 f9 0 {band>=9 ? vdd*kv : 0}
VF10 f10 0 {band>=10 ? vdd*kv : 0}
VF11 f11 0 {band>=11 ? vdd*kv : 0}
VF12 f12 0 {band>=12 ? vdd*kv : 0}
VF13 f13 0 {band>=13 ? vdd*kv : 0}
VF14 f14 0 {band>=14 ? vdd*kv : 0}
VF15 f15 0 {band>=15 ? vdd*kv : 0}

* reset released at 0.4 ns through 2 kohm, PAUSE held low
Vrst rstin 0 pwl(0 {vdd*kv} 0.4n {vdd*kv} 0.415n 0)
Rrst rstin rst 2k
Vpause pausein 0 0
Rpause pausein pause 2k

Xdac vddd vss itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 0 vcp vcn sl_fsdac
Xring vddr vss vcp vcn pause rst ninj ckdiv ckbuf sl_ring

* injector's pull devices on n3, held off
Ninjn ninj vss vss vss nmos_lvt l=20n nfin=4
Ninjp ninj vddl vddl vddl pmos_lvt l=20n nfin=4

* divider's first flop on CKDIV
Nd1 da vss vddl vddl pmos_lvt l=20n nfin=2
Nd2 dx ckdiv da vddl pmos_lvt l=20n nfin=2
Nd4 dy ckdiv vddl vddl pmos_lvt l=20n nfin=2
Nd5 dy dx db vss nmos_lvt l=20n nfin=2
Nd6 db ckdiv vss vss nmos_lvt l=20n nfin=2
Nd8 dq ckdiv dc vss nmos_lvt l=20n nfin=2
Nd9 dc dy vss vss nmos_lvt l=20n nfin=2

* retain gate's flop and latch clock on CKBUF
Nr1 ra vss vddl vddl pmos_lvt l=20n nfin=2
Nr2 rx ckbuf ra vddl pmos_lvt l=20n nfin=2
Nr4 ry ckbuf vddl vddl pmos_lvt l=20n nfin=2
Nr5 ry rx rb vss nmos_lvt l=20n nfin=2
Nr6 rb ckbuf vss vss nmos_lvt l=20n nfin=2
Nr8 rq ckbuf rc vss nmos_lvt l=20n nfin=2
Nr9 rc ry vss vss nmos_lvt l=20n nfin=2
Nrl1 rl ckbuf vddl vddl pmos_lvt l=20n nfin=2
Nrl2 rl ckbuf vss vss nmos_lvt l=20n nfin=2

.tran 1p 7.6n 0 1p

.control
* run nominal, VDD +1% and -1%, ITRIM +1% and -1%
let fr = vector(5)
let n3 = vector(3)
let k = 0
foreach kv 1 1.01 0.99 1 1
  let ki = 1
  if k eq 3
    let ki = 1.01
  end
  if k eq 4
    let ki = 0.99
  end
  alterparam kv = $kv
  alterparam ki = $&ki
  reset
  run
  meas tran vsup find v(vddr) at=0.5n
  let vh = vsup/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ckbuf)=$&vh rise=6
  meas tran t2 when v(ckbuf)=$&vh rise=26
  let fr[k] = 20e-9/(t2-t1)
  if k eq 0
    * falling delay of stage 3 and the slope it falls with
    let v6 = 0.6*vsup
    let v4 = 0.4*vsup
    meas tran tn2 when v(xring.n2)=$&vh rise=10
    meas tran tn3 when v(ninj)=$&vh fall=10
    meas tran tn36 when v(ninj)=$&v6 fall=10
    meas tran tn34 when v(ninj)=$&v4 fall=10
    meas tran idac avg i(vdac) from=$&t1 to=$&t2
    meas tran itr avg i(vitrim) from=$&t1 to=$&t2
    let n3[0] = 1e12*(tn3-tn2)
    let n3[1] = 1e6*(-idac-itr)/2
    let n3[2] = 1e15*(-idac-itr)/2*(tn34-tn36)/(0.2*vsup)
  end
  if t1 le 0
    let fr[k] = 0
  end
  let k = k + 1
end

* print figures
let ok = (fr[0] gt 0) & (fr[1] gt 0) & (fr[2] gt 0) & (fr[3] gt 0) & (fr[4] gt 0)
let f_ghz = fr[0]
let s_vdd = ln(fr[1]/fr[2])/ln(1.01/0.99)
let g = ln(fr[3]/fr[4])/ln(1.01/0.99)
echo "meas_ok = $&ok"
echo "f_ghz = $&f_ghz"
echo "s_vdd = $&s_vdd"
echo "g = $&g"
let fall_ps = n3[0]
let istarve_ua = n3[1]
let cn3_ff = n3[2]
echo "n3_fall_delay_ps = $&fall_ps"
echo "starve_current_ua = $&istarve_ua"
echo "n3_load_ff = $&cn3_ff"
.endc
.end
