* bias stand-in
.subckt sl_bias VDD VSS EN VBN vbn_on=0.30
* level while enabled, pole at 5 MHz
Blevel level VSS V = V(EN,VSS) > V(VDD,VSS)/2 ? vbn_on : 0
Rfilter level VBN 32k
Cfilter VBN VSS 1p
.ends sl_bias
