* band DAC stand-in
.subckt sl_fsdac VDD VSS ITRIM F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 FILT VCP VCN ratio=1.07 scale=0.32
* ITRIM node as a square-law PMOS diode, 100 uA at 0.35 V
Bdiode VDD ITRIM I = 4.44e-3 * pow(max(V(VDD,ITRIM) - 0.2, 0), 2)
* band current: ITRIM x scale x ratio^band, thermometer code
Bband VCN VSS I = -scale * 4.44e-3 * pow(max(V(VDD,ITRIM) - 0.2, 0), 2) * pow(ratio,
+ (V(F1,VSS) > V(VDD,VSS)/2) + (V(F2,VSS) > V(VDD,VSS)/2) + (V(F3,VSS) > V(VDD,VSS)/2) + (V(F4,VSS) > V(VDD,VSS)/2)
+ + (V(F5,VSS) > V(VDD,VSS)/2) + (V(F6,VSS) > V(VDD,VSS)/2) + (V(F7,VSS) > V(VDD,VSS)/2) + (V(F8,VSS) > V(VDD,VSS)/2)
+ + (V(F9,VSS) > V(VDD,VSS)/2) + (V(F10,VSS) > V(VDD,VSS)/2) + (V(F11,VSS) > V(VDD,VSS)/2) + (V(F12,VSS) > V(VDD,VSS)/2)
+ + (V(F13,VSS) > V(VDD,VSS)/2) + (V(F14,VSS) > V(VDD,VSS)/2) + (V(F15,VSS) > V(VDD,VSS)/2))
* band current into the mirror diodes that the ring copies
Ndiode_n VCN VCN VSS VSS nmos_lvt l=20n nfin=32
Ncopy VCP VCN VSS VSS nmos_lvt l=20n nfin=32
Ndiode_p VCP VCP VDD VDD pmos_lvt l=20n nfin=32
.ends sl_fsdac
