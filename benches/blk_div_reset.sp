* sl_div reset operating point

* Levels while the core is held (the ring stops CKDIV low), overridden by params.sp
.param ck_level=0
.param refb_level=0
.param sync_level=0
.param nsel=16

.include corner.sp
.include cells.sp
.include params.sp
.include kit.sp


VDD vdd 0 {vdd}
VN0 n0 0 {vdd*(floor(nsel/1)-2*floor(nsel/2))}
VN1 n1 0 {vdd*(floor(nsel/2)-2*floor(nsel/4))}
VN2 n2 0 {vdd*(floor(nsel/4)-2*floor(nsel/8))}
VN3 n3 0 {vdd*(floor(nsel/8)-2*floor(nsel/16))}
VN4 n4 0 {vdd*(floor(nsel/16)-2*floor(nsel/32))}

* Inputs through two kit inverters each, as their drivers in the core
VCK ckp 0 {ck_level*vdd}
Xck1 0 vdd ckp ckm INVx2_ASAP7_75t_R
Xck2 0 vdd ckm ck INVx2_ASAP7_75t_R
VRF refp 0 {refb_level*vdd}
Xrf1 0 vdd refp refm INVx2_ASAP7_75t_R
Xrf2 0 vdd refm refb INVx2_ASAP7_75t_R
VSY syncp 0 {sync_level*vdd}
Xsy1 0 vdd syncp syncm INVx2_ASAP7_75t_R
Xsy2 0 vdd syncm sync INVx2_ASAP7_75t_R
VRS rstp 0 {vdd}
Xrs1 0 vdd rstp rstm INVx2_ASAP7_75t_R
Xrs2 0 vdd rstm rst INVx2_ASAP7_75t_R

Xdut vdd 0 ck rst sync refb n0 n1 n2 n3 n4 div sl_div
Cdiv div 0 1f
Xld 0 vdd div divl INVx2_ASAP7_75t_R

.control
* no .ic on any net: the reset paths alone must define every node
op
print all
.endc
.end
