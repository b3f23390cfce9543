* sl_fsdac: band-select current DAC and starve bias

.subckt sl_fsdac VDD VSS ITRIM F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 FILT VCP VCN

* reference diode
* rvt with 434 fins runs near 0.23 uA a fin, so the smallest leg still has
* 8 fins and ITRIM sits near 0.43 V, leaving the trim DAC its headroom.
Ndiode ITRIM ITRIM VDD VDD pmos_rvt l=20n nfin=434

* always-on leg, band 0
Nleg0 dn ITRIM VDD VDD pmos_rvt l=20n nfin=120

* gated legs
* Each leg adds 7.0 to 7.7% to the sum below it, rounded to whole fins, so
* every band steps about 7% in frequency while g falls from 0.94 to 0.90 up
* the bands. F high passes the diode's gate to the leg, F low ties the leg's
* gate to VDD.
* Pass gates slvt with 4 fins: they carry no current, but their channel's
* thermal noise, 4kT/gds, lands on the leg gates with no filter below 1 GHz.
* One lvt fin, with 0.21 V of gate drive at ss_hot, had gds 11 uS and gave
* 61% of the chain's noise from 1 to 125 MHz at ss_hot (43% at ss_cold);
* four slvt fins have 124 uS (ss_hot) and 319 uS (ss_cold). An off gate
* sits 0.35 V or more below its source, so its leakage stays small.
Nleg1 dn g1 VDD VDD pmos_rvt l=20n nfin=8
Npass1 g1 F1 ITRIM VSS nmos_slvt l=20n nfin=4
Noff1 g1 F1 VDD VDD pmos_lvt l=20n nfin=1
Nleg2 dn g2 VDD VDD pmos_rvt l=20n nfin=9
Npass2 g2 F2 ITRIM VSS nmos_slvt l=20n nfin=4
Noff2 g2 F2 VDD VDD pmos_lvt l=20n nfin=1
Nleg3 dn g3 VDD VDD pmos_rvt l=20n nfin=10
Npass3 g3 F3 ITRIM VSS nmos_slvt l=20n nfin=4
Noff3 g3 F3 VDD VDD pmos_lvt l=20n nfin=1
Nleg4 dn g4 VDD VDD pmos_rvt l=20n nfin=11
Npass4 g4 F4 ITRIM VSS nmos_slvt l=20n nfin=4
Noff4 g4 F4 VDD VDD pmos_lvt l=20n nfin=1
Nleg5 dn g5 VDD VDD pmos_rvt l=20n nfin=11
Npass5 g5 F5 ITRIM VSS nmos_slvt l=20n nfin=4
Noff5 g5 F5 VDD VDD pmos_lvt l=20n nfin=1
Nleg6 dn g6 VDD VDD pmos_rvt l=20n nfin=12
Npass6 g6 F6 ITRIM VSS nmos_slvt l=20n nfin=4
Noff6 g6 F6 VDD VDD pmos_lvt l=20n nfin=1
Nleg7 dn g7 VDD VDD pmos_rvt l=20n nfin=13
Npass7 g7 F7 ITRIM VSS nmos_slvt l=20n nfin=4
Noff7 g7 F7 VDD VDD pmos_lvt l=20n nfin=1
Nleg8 dn g8 VDD VDD pmos_rvt l=20n nfin=14
Npass8 g8 F8 ITRIM VSS nmos_slvt l=20n nfin=4
Noff8 g8 F8 VDD VDD pmos_lvt l=20n nfin=1
Nleg9 dn g9 VDD VDD pmos_rvt l=20n nfin=16
Npass9 g9 F9 ITRIM VSS nmos_slvt l=20n nfin=4
Noff9 g9 F9 VDD VDD pmos_lvt l=20n nfin=1
Nleg10 dn g10 VDD VDD pmos_rvt l=20n nfin=16
Npass10 g10 F10 ITRIM VSS nmos_slvt l=20n nfin=4
Noff10 g10 F10 VDD VDD pmos_lvt l=20n nfin=1
Nleg11 dn g11 VDD VDD pmos_rvt l=20n nfin=18
Npass11 g11 F11 ITRIM VSS nmos_slvt l=20n nfin=4
Noff11 g11 F11 VDD VDD pmos_lvt l=20n nfin=1
Nleg12 dn g12 VDD VDD pmos_rvt l=20n nfin=19
Npass12 g12 F12 ITRIM VSS nmos_slvt l=20n nfin=4
Noff12 g12 F12 VDD VDD pmos_lvt l=20n nfin=1
Nleg13 dn g13 VDD VDD pmos_rvt l=20n nfin=21
Npass13 g13 F13 ITRIM VSS nmos_slvt l=20n nfin=4
Noff13 g13 F13 VDD VDD pmos_lvt l=20n nfin=1
Nleg14 dn g14 VDD VDD pmos_rvt l=20n nfin=22
Npass14 g14 F14 ITRIM VSS nmos_slvt l=20n nfin=4
Noff14 g14 F14 VDD VDD pmos_lvt l=20n nfin=1
Nleg15 dn g15 VDD VDD pmos_rvt l=20n nfin=24
Npass15 g15 F15 ITRIM VSS nmos_slvt l=20n nfin=4
Noff15 g15 F15 VDD VDD pmos_lvt l=20n nfin=1

* starve bias
* Both diodes match the ring's starve devices (lvt, 32 fins) one to one.
Nvcn dn dn VSS VSS nmos_lvt l=20n nfin=32
Ncopy dp dn VSS VSS nmos_lvt l=20n nfin=32
Nvcp dp dp VDD VDD pmos_lvt l=20n nfin=32

* decoupling to the rail each node follows
Cvcn dn VSS {200f*cscale}
Cvcp dp VDD {200f*cscale}
Citrim ITRIM VDD {500f*cscale}

* filter control
Nfilt_p filtb FILT VDD VDD pmos_lvt l=20n nfin=2
Nfilt_n filtb FILT VSS VSS nmos_lvt l=20n nfin=2

* engagement ramps, 32 us, reset at once when FILT falls
* While bypassed, the capacitors keep what the line held microseconds before. Their charge must come
* through the bypassed line, never through R: a stale 1 mV bled through R would hold the line off by
* 1 mV for 240 ns, 3 ns of phase. So the rail-plate switches turn on slowly while the bypass is still
* closed (a 41 mV stale charge bleeds over 1 to 8 us), and the bypass opens last, at mid-ramp (30 us).
Rramp FILT ramp {16meg*rscale}
Cramp ramp VSS {2p*cscale}
Nramp_reset ramp filtb VSS VSS nmos_lvt l=20n nfin=1
Rrampb filtb rampb {16meg*rscale}
Crampb rampb VDD {2p*cscale}
Nrampb_reset rampb FILT VDD VDD pmos_lvt l=20n nfin=1

* bypass drive, closed while the ramp is below mid-rail
Nbyp_drive_p byp ramp VDD VDD pmos_lvt l=20n nfin=1
Nbyp_drive_n byp ramp VSS VSS nmos_lvt l=20n nfin=1
Nbypb_drive_p bypb byp VDD VDD pmos_lvt l=20n nfin=2
Nbypb_drive_n bypb byp VSS VSS nmos_lvt l=20n nfin=2

* starve-line filter, one pole near 0.66 MHz (0.5 MHz at the slow corners)
* Injection corrects phase but not frequency, so the chain's noise passes as y T / beta. 15 pF a line
* holds the filter's own kT/C near 0.75 ps at the slow corners (1.0 ps at 10 pF and 1 MHz left ss_hot
* at 3.09 ps against the 3 ps stretch row). R feeds each line from its diode.
Rfn dn VCN {16k*rscale}
Rfp dp VCP {16k*rscale}

* bypass
* The line is then the diode node, as fast as an unfiltered line: 24 slvt fins a side are about 0.5 to
* 1 kohm at mid-rail, small beside the diode's 1/gm.
Nbyn_n VCN byp dn VSS nmos_slvt l=20n nfin=24
Nbyn_p VCN bypb dn VDD pmos_slvt l=20n nfin=24
Nbyp_n VCP byp dp VSS nmos_slvt l=20n nfin=24
Nbyp_p VCP bypb dp VDD pmos_slvt l=20n nfin=24

* filter capacitors, switched at their rail plates
* Anything in series with a capacitor sets a white floor 4kT Rsw on the line above the pole, so the switch
* sits at the rail plate with full gate drive: 360 rvt fins are about 23 ohm at ss_hot (540 for the PMOS).
* rvt, since slvt's leakage at 125 C (4 nA a fin at 20 mV) tied the floating plates to the rail within
* 130 ns and loaded the bypassed line by 9% of a band step. Each split
* capacitor to the other rail makes the line follow VDD by its 10% above the pole (supply compensation).
* While bypassed the plates float on Rb: a loose hold on the capacitors' charge that loads the line by
* only 0.2% of a step (1 Mohm against the diode's 1/gm and the bypass).
Ccn VCN bn {13.5p*cscale}
Nswn bn ramp VSS VSS nmos_rvt l=20n nfin=360
Rbn bn VSS {1meg*rscale}
Ccn_split VCN bns {1.5p*cscale}
Nswn_split bns rampb VDD VDD pmos_rvt l=20n nfin=60
Rbn_split bns VDD {9meg*rscale}
Ccp VCP bp {13.5p*cscale}
Nswp bp rampb VDD VDD pmos_rvt l=20n nfin=540
Rbp bp VDD {1meg*rscale}
Ccp_split VCP bps {1.5p*cscale}
Nswp_split bps ramp VSS VSS nmos_rvt l=20n nfin=40
Rbp_split bps VSS {9meg*rscale}

* wire loads
Cwitrim ITRIM VSS {cwire}
Cwvcn VCN VSS {cwire}
Cwvcp VCP VSS {cwire}
Cwdn dn VSS {cwire}
Cwdp dp VSS {cwire}
Cwfiltb filtb VSS {cwire}
Cwbn bn VSS {cwire}
Cwbns bns VSS {cwire}
Cwbp bp VSS {cwire}
Cwbps bps VSS {cwire}
Cwramp ramp VSS {cwire}
Cwrampb rampb VSS {cwire}
Cwbyp byp VSS {cwire}
Cwbypb bypb VSS {cwire}
Cg1 g1 VSS {cwire}
Cg2 g2 VSS {cwire}
Cg3 g3 VSS {cwire}
Cg4 g4 VSS {cwire}
Cg5 g5 VSS {cwire}
Cg6 g6 VSS {cwire}
Cg7 g7 VSS {cwire}
Cg8 g8 VSS {cwire}
Cg9 g9 VSS {cwire}
Cg10 g10 VSS {cwire}
Cg11 g11 VSS {cwire}
Cg12 g12 VSS {cwire}
Cg13 g13 VSS {cwire}
Cg14 g14 VSS {cwire}
Cg15 g15 VSS {cwire}

.ends sl_fsdac
