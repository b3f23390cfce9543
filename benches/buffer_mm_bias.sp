sealock starve bias of one chain at one band and trim code
* Bias, trim DAC and band DAC alone, wired as in sl_core, nominal or with the seed's band DAC mismatch as cells.sp
* holds it: the ring's starve gates draw no DC current, so VCP and VCN at the operating point are the chain's own.
.include corner.sp
.include cells.sp
.include params.sp

vdd vdd 0 {vdd}

* the code (band and trim from params.sp) on static pins; BIAS_EN high, FILT low (at DC the line is the same
* with the filter in or bypassed)
Vbias_en bias_en 0 {vdd}
Vfilt filt 0 0
Vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt5 t5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
Vt6 t6 0 {vdd*(floor(trim/64)-2*floor(trim/128))}
Vt7 t7 0 {vdd*(floor(trim/128)-2*floor(trim/256))}
Vf1 f1 0 {band >= 1 ? vdd : 0}
Vf2 f2 0 {band >= 2 ? vdd : 0}
Vf3 f3 0 {band >= 3 ? vdd : 0}
Vf4 f4 0 {band >= 4 ? vdd : 0}
Vf5 f5 0 {band >= 5 ? vdd : 0}
Vf6 f6 0 {band >= 6 ? vdd : 0}
Vf7 f7 0 {band >= 7 ? vdd : 0}
Vf8 f8 0 {band >= 8 ? vdd : 0}
Vf9 f9 0 {band >= 9 ? vdd : 0}
Vf10 f10 0 {band >= 10 ? vdd : 0}
Vf11 f11 0 {band >= 11 ? vdd : 0}
Vf12 f12 0 {band >= 12 ? vdd : 0}
Vf13 f13 0 {band >= 13 ? vdd : 0}
Vf14 f14 0 {band >= 14 ? vdd : 0}
Vf15 f15 0 {band >= 15 ? vdd : 0}

Xbias vdd 0 bias_en vbn sl_bias
Xtrim vdd 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim sl_trimdac
Xfsdac vdd 0 itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 filt vcp vcn sl_fsdac

.control
op
let vcp_v = v(vcp)
let vcn_v = v(vcn)
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo sealock_deck_done
.endc
.end
