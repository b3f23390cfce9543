* trim kick: a code step against the two codes held
* Three copies of the bias, trim DAC, band DAC and ring start together: A holds code A, B holds code B,
* C steps from A to B at tstep. After the step C runs at B's frequency, so any change of C - B from the
* edge before the step to the last edge is the phase kick of the step (positive: C late).
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.options method=trap

vdd vdd 0 {vdd}
ven en 0 {vdd}

* ring reset released after 200 ps
vrst rst_source 0 PWL(0 {vdd} 200p {vdd} 215p 0)
rrst rst_source rst 1k

* pins through 1 kohm, as the logic drives them; a stepped pin moves at tstep
.subckt pin out level=0
vsource source 0 {level}
rsource source out 1k
.ends pin
.subckt stepped_pin out before=0 after=0
vsource source 0 PWL(0 {before} {tstep} {before} {tstep+15p} {after})
rsource source out 1k
.ends stepped_pin

* one tuning chain with its ring's loads
.subckt chain vdd en rst f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 t0 t1 t2 t3 t4 t5 t6 t7 ninj
xbias vdd 0 en vbn sl_bias
xtrim vdd 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim sl_trimdac
xfsdac vdd 0 itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 0 vcp vcn sl_fsdac
xring vdd 0 vcp vcn rst rst ninj ckdiv ckbuf sl_ring
xdivload 0 vdd ckdiv divload INVx2_ASAP7_75t_R
xbufload 0 vdd ckbuf bufload INVx2_ASAP7_75t_R
.ends chain

* band code, thermometer
xf1 f1 pin level={band >= 1 ? vdd : 0}
xf2 f2 pin level={band >= 2 ? vdd : 0}
xf3 f3 pin level={band >= 3 ? vdd : 0}
xf4 f4 pin level={band >= 4 ? vdd : 0}
xf5 f5 pin level={band >= 5 ? vdd : 0}
xf6 f6 pin level={band >= 6 ? vdd : 0}
xf7 f7 pin level={band >= 7 ? vdd : 0}
xf8 f8 pin level={band >= 8 ? vdd : 0}
xf9 f9 pin level={band >= 9 ? vdd : 0}
xf10 f10 pin level={band >= 10 ? vdd : 0}
xf11 f11 pin level={band >= 11 ? vdd : 0}
xf12 f12 pin level={band >= 12 ? vdd : 0}
xf13 f13 pin level={band >= 13 ? vdd : 0}
xf14 f14 pin level={band >= 14 ? vdd : 0}
xf15 f15 pin level={band >= 15 ? vdd : 0}

* trim codes: A, B, and A stepped to B
xt0_a t0_a pin level={vdd*(floor(codea/1)-2*floor(codea/2))}
xt1_a t1_a pin level={vdd*(floor(codea/2)-2*floor(codea/4))}
xt2_a t2_a pin level={vdd*(floor(codea/4)-2*floor(codea/8))}
xt3_a t3_a pin level={vdd*(floor(codea/8)-2*floor(codea/16))}
xt4_a t4_a pin level={vdd*(floor(codea/16)-2*floor(codea/32))}
xt5_a t5_a pin level={vdd*(floor(codea/32)-2*floor(codea/64))}
xt6_a t6_a pin level={vdd*(floor(codea/64)-2*floor(codea/128))}
xt7_a t7_a pin level={vdd*(floor(codea/128)-2*floor(codea/256))}
xt0_b t0_b pin level={vdd*(floor(codeb/1)-2*floor(codeb/2))}
xt1_b t1_b pin level={vdd*(floor(codeb/2)-2*floor(codeb/4))}
xt2_b t2_b pin level={vdd*(floor(codeb/4)-2*floor(codeb/8))}
xt3_b t3_b pin level={vdd*(floor(codeb/8)-2*floor(codeb/16))}
xt4_b t4_b pin level={vdd*(floor(codeb/16)-2*floor(codeb/32))}
xt5_b t5_b pin level={vdd*(floor(codeb/32)-2*floor(codeb/64))}
xt6_b t6_b pin level={vdd*(floor(codeb/64)-2*floor(codeb/128))}
xt7_b t7_b pin level={vdd*(floor(codeb/128)-2*floor(codeb/256))}
xt0_c t0_c stepped_pin before={vdd*(floor(codea/1)-2*floor(codea/2))} after={vdd*(floor(codeb/1)-2*floor(codeb/2))}
xt1_c t1_c stepped_pin before={vdd*(floor(codea/2)-2*floor(codea/4))} after={vdd*(floor(codeb/2)-2*floor(codeb/4))}
xt2_c t2_c stepped_pin before={vdd*(floor(codea/4)-2*floor(codea/8))} after={vdd*(floor(codeb/4)-2*floor(codeb/8))}
xt3_c t3_c stepped_pin before={vdd*(floor(codea/8)-2*floor(codea/16))} after={vdd*(floor(codeb/8)-2*floor(codeb/16))}
xt4_c t4_c stepped_pin before={vdd*(floor(codea/16)-2*floor(codea/32))} after={vdd*(floor(codeb/16)-2*floor(codeb/32))}
xt5_c t5_c stepped_pin before={vdd*(floor(codea/32)-2*floor(codea/64))} after={vdd*(floor(codeb/32)-2*floor(codeb/64))}
xt6_c t6_c stepped_pin before={vdd*(floor(codea/64)-2*floor(codea/128))} after={vdd*(floor(codeb/64)-2*floor(codeb/128))}
xt7_c t7_c stepped_pin before={vdd*(floor(codea/128)-2*floor(codea/256))} after={vdd*(floor(codeb/128)-2*floor(codeb/256))}

xchain_a vdd en rst f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a ninj_a chain
xchain_b vdd en rst f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 t0_b t1_b t2_b t3_b t4_b t5_b t6_b t7_b ninj_b chain
xchain_c vdd en rst f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 t0_c t1_c t2_c t3_c t4_c t5_c t6_c t7_c ninj_c chain

vhalf half 0 {vdd/2}
.csparam tstep={tstep}
.csparam tstop={tstop}
.tran {tmax} {tstop} 0 {tmax}
.control
run
let t_before = tstep - 250e-12
let t_last = tstop - 400e-12
meas tran a_start when v(ninj_a)=v(half) fall=1 td=$&t_before
meas tran b_start when v(ninj_b)=v(half) fall=1 td=$&t_before
meas tran c_start when v(ninj_c)=v(half) fall=1 td=$&t_before
meas tran b_end when v(ninj_b)=v(half) fall=1 td=$&t_last
meas tran c_end when v(ninj_c)=v(half) fall=1 td=$&t_last
let kick_ps = ((c_end - b_end) - (c_start - b_start)) * 1e12
let same_edges = 1
if abs(c_start - a_start) > 5e-12 | abs(c_start - b_start) > 50e-12 | abs(c_end - b_end) > 50e-12
  let same_edges = 0
end
print kick_ps
print same_edges
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
