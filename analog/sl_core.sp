* sealock core
.subckt sl_core VDD VSS REF CKOUT DIV EARLY BIAS_EN T0 T1 T2 T3 T4 T5 T6 T7
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 N0 N1 N2 N3 N4 SYNC PAUSE RST INJ_EN RETAIN FILT

* bias and tuning chain
Xbias VDD VSS BIAS_EN VBN sl_bias
Xtrim VDD VSS VBN T0 T1 T2 T3 T4 T5 T6 T7 ITRIM sl_trimdac
Xfsdac VDD VSS ITRIM F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 FILT VCP VCN sl_fsdac

* oscillator and injection
Xring VDD VSS VCP VCN PAUSE RST NINJ CKDIV CKBUF sl_ring
Xinj VDD VSS REF INJ_EN VCN NINJ REFB sl_inj

* divider held with the ring while paused
Xdiv VDD VSS CKDIV PAUSE SYNC REFB N0 N1 N2 N3 N4 DIV sl_div
Xsampler VDD VSS REFB DIV EARLY sl_sampler

* output
Xretain VDD VSS CKBUF RETAIN CKOUT sl_retain
.ends sl_core
