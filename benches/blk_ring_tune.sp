sealock ring and band DAC tuning bench
.include corner.sp
.include cells.sp
.include params.sp
.option method=trap

* supplies, one for each block
Vring vddr 0 {vdd}
Vdac vddd 0 {vdd}
Vload vddl 0 {vdd}
Vss vss 0 0

* trim DAC stand-in
Itrim itrim vss {imin*(1+trim*0.00038)}

* band code, thermometer
VF1 f1 0 {band>=1 ? vdd : 0}
VF2 f2 0 {band>=2 ? vdd : 0}
VF3 f3 0 {band>=3 ? vdd : 0}
VF4 f4 0 {band>=4 ? vdd : 0}
VF5 f5 0 {band>=5 ? vdd : 0}
VF6 f6 0 {band>=6 ? vdd : 0}
VF7 f7 0 {band>=7 ? vdd : 0}
VF8 f8 0 {band>=8 ? vdd : 0}
VF9 f9 0 {band>=9 ? vdd : 0}
VF10 f10 0 {band>=10 ? vdd : 0}
VF11 f11 0 {band>=11 ? vdd : 0}
VF12 f12 0 {band>=12 ? vdd : 0}
VF13 f13 0 {band>=13 ? vdd : 0}
VF14 f14 0 {band>=14 ? vdd : 0}
VF15 f15 0 {band>=15 ? vdd : 0}

* reset released at 0.4 ns through 2 kohm, PAUSE held low
Vrst rstin 0 pwl(0 {vdd} 0.4n {vdd} 0.415n 0)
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

* expected period sets the run length, 1 ps steps keep ASAP7 converging
.param fest={2e9*1.07**band*(1+trim*0.00035)}
.tran 1p {0.6n+28/fest} 0 1p

.control
run
let t1 = -1
let t2 = -1
let tf = -1
let ir = 1
let id = 1
meas tran vsup find v(vddr) at=0.5n
let vh = vsup/2
meas tran t1 when v(ckbuf)=$&vh rise=6
meas tran t2 when v(ckbuf)=$&vh rise=26
meas tran tf when v(ckbuf)=$&vh fall=6
meas tran trst when v(rst)=$&vh fall=1
meas tran tstart when v(ckbuf)=$&vh rise=1
meas tran ir avg i(vring) from=$&t1 to=$&t2
meas tran id avg i(vdac) from=$&t1 to=$&t2
let ok = (t1 gt 0) & (t2 gt t1) & (tf gt t1)
let f_ghz = 20e-9/(t2-t1)
let duty_pct = 100*(tf-t1)/((t2-t1)/20)
let i_ring_ua = -1e6*ir
let i_dac_ua = -1e6*id
let start_ps = 1e12*(tstart-trst)
echo "meas_ok = $&ok"
echo "f_ghz = $&f_ghz"
echo "duty_pct = $&duty_pct"
echo "i_ring_ua = $&i_ring_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "start_delay_ps = $&start_ps"
.endc
.end
