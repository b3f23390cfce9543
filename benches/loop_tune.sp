sealock tuning run: bias, DACs and ring of sl_core free-running, injection off; or, with injection on, the
* injector's transfer curve on the whole core at the tuned code (the loop bench's step fit)
* stimulus.sp sets REF and INJ_EN: for tuning, injection off and one REF edge after the frequency measure (it
* fires the injector's replica, REFB and the strobe, not the pull); for the curve, injection on and REF edges
* placed against the ring's free-running edges.
* The operating point is solved with the ring and divider in reset, by the cells alone: no hold, no shunt.
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include stimulus.sp
.options method=trap

* supplies: the core's own, and the bench cells'
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* static codes through 1 kohm
.subckt pin out level=0
Vsource source 0 {level}
Rsource source out 1k
.ends pin
Xbias bias_en pin level={vdd}
Xsync sync pin level=0
Xretain retain pin level={vdd}
Xt0 t0 pin level={vdd*(floor(trim/1)-2*floor(trim/2))}
Xt1 t1 pin level={vdd*(floor(trim/2)-2*floor(trim/4))}
Xt2 t2 pin level={vdd*(floor(trim/4)-2*floor(trim/8))}
Xt3 t3 pin level={vdd*(floor(trim/8)-2*floor(trim/16))}
Xt4 t4 pin level={vdd*(floor(trim/16)-2*floor(trim/32))}
Xt5 t5 pin level={vdd*(floor(trim/32)-2*floor(trim/64))}
Xt6 t6 pin level={vdd*(floor(trim/64)-2*floor(trim/128))}
Xt7 t7 pin level={vdd*(floor(trim/128)-2*floor(trim/256))}
Xn0 n0 pin level={vdd*(floor(nsel/1)-2*floor(nsel/2))}
Xn1 n1 pin level={vdd*(floor(nsel/2)-2*floor(nsel/4))}
Xn2 n2 pin level={vdd*(floor(nsel/4)-2*floor(nsel/8))}
Xn3 n3 pin level={vdd*(floor(nsel/8)-2*floor(nsel/16))}
Xn4 n4 pin level={vdd*(floor(nsel/16)-2*floor(nsel/32))}
Xf1 f1 pin level={band >= 1 ? vdd : 0}
Xf2 f2 pin level={band >= 2 ? vdd : 0}
Xf3 f3 pin level={band >= 3 ? vdd : 0}
Xf4 f4 pin level={band >= 4 ? vdd : 0}
Xf5 f5 pin level={band >= 5 ? vdd : 0}
Xf6 f6 pin level={band >= 6 ? vdd : 0}
Xf7 f7 pin level={band >= 7 ? vdd : 0}
Xf8 f8 pin level={band >= 8 ? vdd : 0}
Xf9 f9 pin level={band >= 9 ? vdd : 0}
Xf10 f10 pin level={band >= 10 ? vdd : 0}
Xf11 f11 pin level={band >= 11 ? vdd : 0}
Xf12 f12 pin level={band >= 12 ? vdd : 0}
Xf13 f13 pin level={band >= 13 ? vdd : 0}
Xf14 f14 pin level={band >= 14 ? vdd : 0}
Xf15 f15 pin level={band >= 15 ? vdd : 0}

* ring reset and pause, which holds the divider, released after 200 ps
Vrst rstsrc 0 PWL(0 {vdd} 200p {vdd} 215p 0)
Rrst rstsrc rst 1k
Rpause rstsrc pause 1k

Xcore vdd 0 ref ckout div early bias_en t0 t1 t2 t3 t4 t5 t6 t7
+ f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 n0 n1 n2 n3 n4 sync pause rst inj_en retain 0 sl_core

* loads: the PHY's clock input, the logic's inputs
Cload ckout 0 20f
Xdivload 0 vddb div divload_y INVx2_ASAP7_75t_R
Xearlyload 0 vddb early earlyload_y INVx2_ASAP7_75t_R

* mid-supply reference for the measures
Vhalf half 0 {vdd/2}

.tran {tmax} {tstop} 0 {tmax}
.control
run

* frequency over 8 periods of the injected node, and the core's supply current; the ring's period is
* within 0.01 ps of its last from the sixth fall on (tt), so 8 periods give f within about 5 ppm of 20,
* against a trim step of about 350 ppm
meas tran t_first when v(xcore.ninj)=v(half) fall=6
meas tran t_last when v(xcore.ninj)=v(half) fall=14
let f_ghz = 8 / (t_last - t_first) * 1e-9
print f_ghz
meas tran i_core_ua avg vdd#branch from=$&t_first to=$&t_last
wrdata tune.txt v(xcore.ninj) v(xcore.ckdiv) v(ref) v(xcore.refb) v(xcore.xsampler.strobe) v(div) v(xcore.xinj.replica)
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
