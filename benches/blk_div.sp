* sl_div block bench: counts, SYNC reloads, pause and delay
* The divider leaves reset at modulus n1 with CK at f. With pause=0 the modulus moves to n2 mid-period
* and two SYNC reloads follow, one with DIV high and one with DIV low. With pause=1 the divider is held
* with CK stopped, takes n2 while held, and resumes with a SYNC reload. The driver reads the waveforms.

* Defaults, overridden by params.sp
.param f=4g
.param n1=18
.param n2=10
.param pause=0
.param tmax=2p
.param tlimit=1

.include corner.sp
.include cells.sp
.include params.sp
.include kit.sp

* Schedule in CK periods, counted from the first CK edge
.param tck={1/f}
.param tck0=0.3n
.param tstop={tck0+(2*n1+1)*tck+20p}
.param tgo={tstop+floor(5n/tck+1)*tck}
.param tsw={pause ? tstop+2n : tck0+(1.5*n1+0.3)*tck}
.param tr1={pause ? tgo+3.3*tck : tsw+(n2+0.3)*tck}
.param tr2={pause ? tr1+10*tck : tr1+(2*n2+6.4)*tck}
.param tend={pause ? tr1+(2*n2+1.5)*tck : tr2+(2*n2+3)*tck}
.param tsyncb={pause ? tend+1n : tr2}

* Modulus bits: n1, then n2 from tsw
.param a0={n1-2*floor(n1/2)}
.param a1={floor(n1/2)-2*floor(n1/4)}
.param a2={floor(n1/4)-2*floor(n1/8)}
.param a3={floor(n1/8)-2*floor(n1/16)}
.param a4={floor(n1/16)}
.param b0={n2-2*floor(n2/2)}
.param b1={floor(n2/2)-2*floor(n2/4)}
.param b2={floor(n2/4)-2*floor(n2/8)}
.param b3={floor(n2/8)-2*floor(n2/16)}
.param b4={floor(n2/16)}

VDD vdd 0 {vdd}
* divider on its own supply, for its power
VDDD vdd_div 0 {vdd}
VN0 n0 0 PWL(0 {a0*vdd} {tsw} {a0*vdd} {tsw+15p} {b0*vdd})
VN1 n1 0 PWL(0 {a1*vdd} {tsw} {a1*vdd} {tsw+15p} {b1*vdd})
VN2 n2 0 PWL(0 {a2*vdd} {tsw} {a2*vdd} {tsw+15p} {b2*vdd})
VN3 n3 0 PWL(0 {a3*vdd} {tsw} {a3*vdd} {tsw+15p} {b3*vdd})
VN4 n4 0 PWL(0 {a4*vdd} {tsw} {a4*vdd} {tsw+15p} {b4*vdd})

* CK through two kit inverters, stopped low from tstop to tgo in the pause run
VCKP ckp 0 PULSE(0 {vdd} {tck0} 15p 15p {0.5*tck-15p} {tck})
Bck cks 0 V = (pause > 0.5 && time > tstop && time < tgo) ? 0 : v(ckp)
Xck1 0 vdd cks ckm INVx2_ASAP7_75t_R
Xck2 0 vdd ckm ck INVx2_ASAP7_75t_R

* REFB, buffered like the injector's: two rising edges, each high 0.5 ns or 1.5 CK periods
.param won={max(0.5n, 1.5*tck)}
VREF refp 0 PWL(0 0 {tr1} 0 {tr1+15p} {vdd} {tr1+won} {vdd} {tr1+won+15p} 0
+ {tr2} 0 {tr2+15p} {vdd} {tr2+won} {vdd} {tr2+won+15p} 0)
Xrf1 0 vdd refp refm INVx2_ASAP7_75t_R
Xrf2 0 vdd refm refb INVx2_ASAP7_75t_R

* SYNC high across the first REFB rise, and the second unless paused; it moves while REFB is low or
* high, as the logic's does
.param sw={min(0.3n, 2*tck)}
VSY syncp 0 PWL(0 0 {tr1-sw} 0 {tr1-sw+15p} {vdd} {tr1+sw} {vdd} {tr1+sw+15p} 0
+ {tsyncb-sw} 0 {tsyncb-sw+15p} {vdd} {tsyncb+sw} {vdd} {tsyncb+sw+15p} 0)
Xsy1 0 vdd syncp syncm INVx2_ASAP7_75t_R
Xsy2 0 vdd syncm sync INVx2_ASAP7_75t_R

* Reset from the start, and through the pause, as PAUSE holds it in the core
.param trst={pause ? tstop-0.2n : tend+2n}
.param trel={pause ? tgo-0.1n : tend+3n}
VRS rstp 0 PWL(0 {vdd} 0.2n {vdd} {0.2n+15p} 0 {trst} 0 {trst+15p} {vdd} {trel} {vdd} {trel+15p} 0)
Xrs1 0 vdd rstp rstm INVx2_ASAP7_75t_R
Xrs2 0 vdd rstm rst INVx2_ASAP7_75t_R

Xdut vdd_div 0 ck rst sync refb n0 n1 n2 n3 n4 div sl_div

* DIV load: wire and the sampler's input
Cdiv div 0 1f
Xld 0 vdd div divl INVx2_ASAP7_75t_R

.csparam vsupply={vdd}
.csparam tstop={tstop}
.csparam tfinal={min(tend, tlimit)}

* Operating point with RST held and no initial condition on the divider's nets
.option method=trap trtol=1
.tran 1p {min(tend, tlimit)} 0 {tmax}

.control
run
wrdata blk_div.txt v(ck) v(div) v(refb) v(sync) v(rst) v(n0) v(n1) v(n2) v(n3) v(n4)
meas tran idiv AVG i(VDDD) FROM=0.3n TO=$&tstop
let power_uw = -idiv*vsupply*1e6
echo "power_uw = $&power_uw"
let t_end = time[length(time) - 1]
echo "t_end = $&t_end"
echo "t_stop = $&tfinal"
echo "sealock_deck_done"
.endc
.end
