sealock starve bias of the nominal chain at one band and trim code
* Bias, trim DAC and band DAC alone: the ring's starve gates draw no DC current, so VCP and VCN at the
* operating point are the chain's own.
.include corner.sp
.include cells.sp
.include params.sp

vdd vdd 0 {vdd}

* static codes through 1 kohm
.subckt pin out level=0
vsource source 0 {level}
rsource source out 1k
.ends pin
xbias_en bias_en pin level={vdd}
xt0 t0 pin level={vdd*(floor(trim/1)-2*floor(trim/2))}
xt1 t1 pin level={vdd*(floor(trim/2)-2*floor(trim/4))}
xt2 t2 pin level={vdd*(floor(trim/4)-2*floor(trim/8))}
xt3 t3 pin level={vdd*(floor(trim/8)-2*floor(trim/16))}
xt4 t4 pin level={vdd*(floor(trim/16)-2*floor(trim/32))}
xt5 t5 pin level={vdd*(floor(trim/32)-2*floor(trim/64))}
xt6 t6 pin level={vdd*(floor(trim/64)-2*floor(trim/128))}
xt7 t7 pin level={vdd*(floor(trim/128)-2*floor(trim/256))}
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

xbias vdd 0 bias_en vbn sl_bias
xtrim vdd 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim sl_trimdac
xfsdac vdd 0 itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 0 vcp vcn sl_fsdac

.control
op
let vcp_v = v(vcp)
let vcn_v = v(vcn)
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo sealock_deck_done
.endc
.end
