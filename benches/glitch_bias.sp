sealock glitch bench's ring bias: the band DAC's VCP and VCN against a bench current, band 8
.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}
Itrim itrim 0 100u
Xfsdac vdd 0 itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 0 vcp vcn sl_fsdac

* band 8, thermometer code
VF1 f1 0 {vdd}
VF2 f2 0 {vdd}
VF3 f3 0 {vdd}
VF4 f4 0 {vdd}
VF5 f5 0 {vdd}
VF6 f6 0 {vdd}
VF7 f7 0 {vdd}
VF8 f8 0 {vdd}
VF9 f9 0 {0}
VF10 f10 0 {0}
VF11 f11 0 {0}
VF12 f12 0 {0}
VF13 f13 0 {0}
VF14 f14 0 {0}
VF15 f15 0 {0}

* the ring's starve devices load VCP and VCN at their gates only, so the sweep leaves them out
.control
dc Itrim 20u 400u 2u
wrdata bias.txt v(vcp) v(vcn)
echo "sealock_deck_done"
.endc
.end
