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

* band code, thermometer, through 1 kohm
Vf1 f1_source 0 {band >= 1 ? vdd : 0}
Rf1 f1_source f1 1k
Vf2 f2_source 0 {band >= 2 ? vdd : 0}
Rf2 f2_source f2 1k
Vf3 f3_source 0 {band >= 3 ? vdd : 0}
Rf3 f3_source f3 1k
Vf4 f4_source 0 {band >= 4 ? vdd : 0}
Rf4 f4_source f4 1k
Vf5 f5_source 0 {band >= 5 ? vdd : 0}
Rf5 f5_source f5 1k
Vf6 f6_source 0 {band >= 6 ? vdd : 0}
Rf6 f6_source f6 1k
Vf7 f7_source 0 {band >= 7 ? vdd : 0}
Rf7 f7_source f7 1k
Vf8 f8_source 0 {band >= 8 ? vdd : 0}
Rf8 f8_source f8 1k
Vf9 f9_source 0 {band >= 9 ? vdd : 0}
Rf9 f9_source f9 1k
Vf10 f10_source 0 {band >= 10 ? vdd : 0}
Rf10 f10_source f10 1k
Vf11 f11_source 0 {band >= 11 ? vdd : 0}
Rf11 f11_source f11 1k
Vf12 f12_source 0 {band >= 12 ? vdd : 0}
Rf12 f12_source f12 1k
Vf13 f13_source 0 {band >= 13 ? vdd : 0}
Rf13 f13_source f13 1k
Vf14 f14_source 0 {band >= 14 ? vdd : 0}
Rf14 f14_source f14 1k
Vf15 f15_source 0 {band >= 15 ? vdd : 0}
Rf15 f15_source f15 1k

* trim codes through 1 kohm, as the logic drives them
Vt0_a t0_a_source 0 {vdd*(floor(codea/1)-2*floor(codea/2))}
Vt1_a t1_a_source 0 {vdd*(floor(codea/2)-2*floor(codea/4))}
Vt2_a t2_a_source 0 {vdd*(floor(codea/4)-2*floor(codea/8))}
Vt3_a t3_a_source 0 {vdd*(floor(codea/8)-2*floor(codea/16))}
Vt4_a t4_a_source 0 {vdd*(floor(codea/16)-2*floor(codea/32))}
Vt5_a t5_a_source 0 {vdd*(floor(codea/32)-2*floor(codea/64))}
Vt6_a t6_a_source 0 {vdd*(floor(codea/64)-2*floor(codea/128))}
Vt7_a t7_a_source 0 {vdd*(floor(codea/128)-2*floor(codea/256))}
Vt0_b t0_b_source 0 {vdd*(floor(codeb/1)-2*floor(codeb/2))}
Vt1_b t1_b_source 0 {vdd*(floor(codeb/2)-2*floor(codeb/4))}
Vt2_b t2_b_source 0 {vdd*(floor(codeb/4)-2*floor(codeb/8))}
Vt3_b t3_b_source 0 {vdd*(floor(codeb/8)-2*floor(codeb/16))}
Vt4_b t4_b_source 0 {vdd*(floor(codeb/16)-2*floor(codeb/32))}
Vt5_b t5_b_source 0 {vdd*(floor(codeb/32)-2*floor(codeb/64))}
Vt6_b t6_b_source 0 {vdd*(floor(codeb/64)-2*floor(codeb/128))}
Vt7_b t7_b_source 0 {vdd*(floor(codeb/128)-2*floor(codeb/256))}
Vt0_c t0_c_source 0 PWL(0 {vdd*(floor(codea/1)-2*floor(codea/2))} {tstep} {vdd*(floor(codea/1)-2*floor(codea/2))} {tstep+15p} {vdd*(floor(codeb/1)-2*floor(codeb/2))})
Vt1_c t1_c_source 0 PWL(0 {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep} {vdd*(floor(codea/2)-2*floor(codea/4))} {tstep+15p} {vdd*(floor(codeb/2)-2*floor(codeb/4))})
Vt2_c t2_c_source 0 PWL(0 {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep} {vdd*(floor(codea/4)-2*floor(codea/8))} {tstep+15p} {vdd*(floor(codeb/4)-2*floor(codeb/8))})
Vt3_c t3_c_source 0 PWL(0 {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep} {vdd*(floor(codea/8)-2*floor(codea/16))} {tstep+15p} {vdd*(floor(codeb/8)-2*floor(codeb/16))})
Vt4_c t4_c_source 0 PWL(0 {vdd*(floor(codea/16)-2*floor(codea/32))} {tstep} {vdd*(floor(codea/16)-2*floor(codea/32))} {tstep+15p} {vdd*(floor(codeb/16)-2*floor(codeb/32))})
Vt5_c t5_c_source 0 PWL(0 {vdd*(floor(codea/32)-2*floor(codea/64))} {tstep} {vdd*(floor(codea/32)-2*floor(codea/64))} {tstep+15p} {vdd*(floor(codeb/32)-2*floor(codeb/64))})
Vt6_c t6_c_source 0 PWL(0 {vdd*(floor(codea/64)-2*floor(codea/128))} {tstep} {vdd*(floor(codea/64)-2*floor(codea/128))} {tstep+15p} {vdd*(floor(codeb/64)-2*floor(codeb/128))})
Vt7_c t7_c_source 0 PWL(0 {vdd*(floor(codea/128)-2*floor(codea/256))} {tstep} {vdd*(floor(codea/128)-2*floor(codea/256))} {tstep+15p} {vdd*(floor(codeb/128)-2*floor(codeb/256))})
Rt0_a t0_a_source t0_a 1k
Rt1_a t1_a_source t1_a 1k
Rt2_a t2_a_source t2_a 1k
Rt3_a t3_a_source t3_a 1k
Rt4_a t4_a_source t4_a 1k
Rt5_a t5_a_source t5_a 1k
Rt6_a t6_a_source t6_a 1k
Rt7_a t7_a_source t7_a 1k
Rt0_b t0_b_source t0_b 1k
Rt1_b t1_b_source t1_b 1k
Rt2_b t2_b_source t2_b 1k
Rt3_b t3_b_source t3_b 1k
Rt4_b t4_b_source t4_b 1k
Rt5_b t5_b_source t5_b 1k
Rt6_b t6_b_source t6_b 1k
Rt7_b t7_b_source t7_b 1k
Rt0_c t0_c_source t0_c 1k
Rt1_c t1_c_source t1_c 1k
Rt2_c t2_c_source t2_c 1k
Rt3_c t3_c_source t3_c 1k
Rt4_c t4_c_source t4_c 1k
Rt5_c t5_c_source t5_c 1k
Rt6_c t6_c_source t6_c 1k
Rt7_c t7_c_source t7_c 1k

Xbias_a vdd 0 en vbn_a sl_bias
Xtrim_a vdd 0 vbn_a t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a itrim_a sl_trimdac
Xfsdac_a vdd 0 itrim_a f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vcp_a vcn_a sl_fsdac
Xring_a vdd 0 vcp_a vcn_a rst rst ninj_a ckdiv_a ckbuf_a sl_ring
Xdivload_a 0 vdd ckdiv_a divload_a INVx2_ASAP7_75t_R
Xbufload_a 0 vdd ckbuf_a bufload_a INVx2_ASAP7_75t_R
Xbias_b vdd 0 en vbn_b sl_bias
Xtrim_b vdd 0 vbn_b t0_b t1_b t2_b t3_b t4_b t5_b t6_b t7_b itrim_b sl_trimdac
Xfsdac_b vdd 0 itrim_b f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vcp_b vcn_b sl_fsdac
Xring_b vdd 0 vcp_b vcn_b rst rst ninj_b ckdiv_b ckbuf_b sl_ring
Xdivload_b 0 vdd ckdiv_b divload_b INVx2_ASAP7_75t_R
Xbufload_b 0 vdd ckbuf_b bufload_b INVx2_ASAP7_75t_R
Xbias_c vdd 0 en vbn_c sl_bias
Xtrim_c vdd 0 vbn_c t0_c t1_c t2_c t3_c t4_c t5_c t6_c t7_c itrim_c sl_trimdac
Xfsdac_c vdd 0 itrim_c f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vcp_c vcn_c sl_fsdac
Xring_c vdd 0 vcp_c vcn_c rst rst ninj_c ckdiv_c ckbuf_c sl_ring
Xdivload_c 0 vdd ckdiv_c divload_c INVx2_ASAP7_75t_R
Xbufload_c 0 vdd ckbuf_c bufload_c INVx2_ASAP7_75t_R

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
