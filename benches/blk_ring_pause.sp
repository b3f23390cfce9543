sealock ring pause bench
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

* band code, thermometer, at the 4 GHz setting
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

* reset released at 0.4 ns, then from 2.5 ns seven pauses at phases that walk
* through the ring period (37 ps on, 53 ps longer each time)
Vrst rstin 0 pwl(0 {vdd} 0.4n {vdd} 0.415n 0)
Rrst rstin rst 2k
Vpause pausein 0 pwl(
+ 0 0 2.500n 0 2.515n {vdd} 4.000n {vdd}
+ 4.015n 0 6.537n 0 6.552n {vdd} 8.090n {vdd}
+ 8.105n 0 10.574n 0 10.589n {vdd} 12.180n {vdd}
+ 12.195n 0 14.611n 0 14.626n {vdd} 16.270n {vdd}
+ 16.285n 0 18.648n 0 18.663n {vdd} 20.360n {vdd}
+ 20.375n 0 22.685n 0 22.700n {vdd} 24.450n {vdd}
+ 24.465n 0 26.722n 0 26.737n {vdd} 28.540n {vdd}
+ 28.555n 0)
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

.tran 1p 31.5n 0 1p

.control
run
meas tran vsup find v(vddr) at=0.5n
let vh = vsup/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ckbuf)=$&vh rise=2
meas tran t2 when v(ckbuf)=$&vh rise=6
let per = (t2-t1)/4

* walk CKBUF and PAUSE edges
let tt = time
let ck = v(ckbuf)
let pa = v(pause)
let n = length(tt)
let i = 1
let lastrise = -1
let lastfall = -1
let pauserise = -1
let pausefall = -1
let runts = 0
let stuck = 0
let events = 0
let restarts = 0
let delaymax = 0
let delaysum = 0
while i lt n
  let a = ck[i-1]
  let b = ck[i]
  if (a lt vh) & (b ge vh)
    let te = tt[i-1] + (vh-a)*(tt[i]-tt[i-1])/(b-a)
    if (lastfall gt 0) & (te-lastfall lt 0.4*per)
      let runts = runts + 1
    end
    if (pausefall gt pauserise) & (pausefall gt lastrise)
      let d = te - pausefall
      let delaysum = delaysum + d
      let restarts = restarts + 1
      if d gt delaymax
        let delaymax = d
      end
    end
    if (pauserise gt pausefall) & (te gt pauserise+3*per)
      let stuck = stuck + 1
    end
    let lastrise = te
  end
  if (a ge vh) & (b lt vh)
    let te = tt[i-1] + (a-vh)*(tt[i]-tt[i-1])/(a-b)
    if (lastrise gt 0) & (te-lastrise lt 0.4*per)
      let runts = runts + 1
    end
    if (pauserise gt pausefall) & (te gt pauserise+3*per)
      let stuck = stuck + 1
    end
    let lastfall = te
  end
  let a = pa[i-1]
  let b = pa[i]
  if (a lt vh) & (b ge vh)
    let pauserise = tt[i]
    let events = events + 1
  end
  if (a ge vh) & (b lt vh)
    let pausefall = tt[i]
  end
  let i = i + 1
end

* print figures
let ok = (t1 gt 0) & (restarts eq events) & (events eq 7)
let period_ps = 1e12*per
let restart_max_ps = 1e12*delaymax
let restart_mean_ps = 1e12*delaysum/restarts
echo "meas_ok = $&ok"
echo "pause_events = $&events"
echo "runt_pulses = $&runts"
echo "edges_while_paused = $&stuck"
echo "period_ps = $&period_ps"
echo "restart_delay_max_ps = $&restart_max_ps"
echo "restart_delay_mean_ps = $&restart_mean_ps"
.endc
.end
