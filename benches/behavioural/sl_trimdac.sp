* trim DAC stand-in
.subckt sl_trimdac VDD VSS VBN T0 T1 T2 T3 T4 T5 T6 T7 ITRIM imin=100u lsb=0.00038
* Imin + code x Ilsb while biased, collapsing below 50 mV of headroom
Bsink ITRIM VSS I = (V(VBN,VSS) > 0.1) * imin * (1 + lsb * (
+ (V(T0,VSS) > V(VDD,VSS)/2) + 2 * (V(T1,VSS) > V(VDD,VSS)/2) + 4 * (V(T2,VSS) > V(VDD,VSS)/2)
+ + 8 * (V(T3,VSS) > V(VDD,VSS)/2) + 16 * (V(T4,VSS) > V(VDD,VSS)/2) + 32 * (V(T5,VSS) > V(VDD,VSS)/2)
+ + 64 * (V(T6,VSS) > V(VDD,VSS)/2) + 128 * (V(T7,VSS) > V(VDD,VSS)/2)))
+ * min(1, max(V(ITRIM,VSS), 0) / 0.05)
.ends sl_trimdac
