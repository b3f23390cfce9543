* sealock trim DAC
.subckt sl_trimdac VDD VSS VBN T0 T1 T2 T3 T4 T5 T6 T7 ITRIM

* minimum leg
* four times the unit density, 57 uA in 3000 fins; the drop across the resistor shrinks by the PTAT
* term n*UT*ln(4) that the beta multiplier also produces, so Imin tracks the bits
* switch tied on, same current per fin as bit 7, to match the bits' drain voltage
Nmin_switch drain_min VDD ITRIM VSS nmos_rvt l=20n nfin=94
Nmin_1 drain_min VBN mid_min VSS nmos_rvt l=20n nfin=3000
Nmin_2 mid_min VBN source_min VSS nmos_rvt l=20n nfin=3000
Rmin source_min VSS {1430*rscale}

* supply share of the minimum current
* ITRIM sits a diode's drop below VDD, so this resistor's 43 uA (tt) rises about 1.6% for 1% of VDD. It
* carries 41% of the band DAC's current at mid trim, which moves the starve current about 0.67% for 1%
* of VDD and offsets the ring's slowing as its swing grows: S at DC went from -0.64 to -0.08 at tt. The
* split capacitors on the filtered starve lines do the same above the filter's pole.
Rshare ITRIM VSS {10k*rscale}

* dump node
* An off bit's current goes here instead of ITRIM. A quarter-size copy of the minimum leg and its
* share keeps a quarter-size reference diode at ITRIM's current density, so the dump sits within a
* few mV of ITRIM at every code and a bit's drain does not move when it is switched.
Ndump_diode dump dump VDD VDD pmos_rvt l=20n nfin=108
Nbase_switch drain_base VDD dump VSS nmos_rvt l=20n nfin=23
Nbase_1 drain_base VBN mid_base VSS nmos_rvt l=20n nfin=750
Nbase_2 mid_base VBN source_base VSS nmos_rvt l=20n nfin=750
Rbase source_base VSS {5720*rscale}
Rshare_base dump VSS {40k*rscale}

* bit 7
* The bits' resistors are 7% below the unit's drop: the supply share's resistor gives back about 3.5% of
* each bit's step as ITRIM falls with the current (nUT over its 1 V), which had taken 0.3 to 0.5% off
* the band overlap (0.64% at ff_cold); the rest widens the overlap (1.2% at ff_cold, bands 8 and 9).
* unit is the bias's degenerated stack at 4.75 nA per fin; with 0.12 V on the resistor a 10 mV
* offset moves a leg 7%, so bit 0 gets 16 fins of gate area and bit 7 2048
* drain switch, so its resistance sets no ratio; a PMOS of the same size steers the bit to the
* dump node when off, so the stack never leaves saturation and its drain stays put. Simply
* opening the bit kicked the ring's phase about 15 ps at a code step.
* slvt switches, since with 0.3 V of gate drive an rvt switch dropped 50 mV at bit 7; an off
* switch has its gate 0.3 V or more beyond its source, which keeps slvt leakage low
Nswitch7 drain7 T7 ITRIM VSS nmos_slvt l=20n nfin=8
Ndump7 drain7 T7 dump VDD pmos_slvt l=20n nfin=8
Nbit7_1 drain7 VBN mid7 VSS nmos_rvt l=20n nfin=1024
Nbit7_2 mid7 VBN source7 VSS nmos_rvt l=20n nfin=1024
Rbit7 source7 VSS {22.351k*rscale}

* bit 6
Nswitch6 drain6 T6 ITRIM VSS nmos_slvt l=20n nfin=4
Ndump6 drain6 T6 dump VDD pmos_slvt l=20n nfin=4
Nbit6_1 drain6 VBN mid6 VSS nmos_rvt l=20n nfin=512
Nbit6_2 mid6 VBN source6 VSS nmos_rvt l=20n nfin=512
Rbit6 source6 VSS {44.701k*rscale}

* bit 5
Nswitch5 drain5 T5 ITRIM VSS nmos_slvt l=20n nfin=2
Ndump5 drain5 T5 dump VDD pmos_slvt l=20n nfin=2
Nbit5_1 drain5 VBN mid5 VSS nmos_rvt l=20n nfin=256
Nbit5_2 mid5 VBN source5 VSS nmos_rvt l=20n nfin=256
Rbit5 source5 VSS {89.402k*rscale}

* bit 4
Nswitch4 drain4 T4 ITRIM VSS nmos_slvt l=20n nfin=1
Ndump4 drain4 T4 dump VDD pmos_slvt l=20n nfin=1
Nbit4_1 drain4 VBN mid4 VSS nmos_rvt l=20n nfin=128
Nbit4_2 mid4 VBN source4 VSS nmos_rvt l=20n nfin=128
Rbit4 source4 VSS {178.8k*rscale}

* bit 3
Nswitch3 drain3 T3 ITRIM VSS nmos_slvt l=20n nfin=1
Ndump3 drain3 T3 dump VDD pmos_slvt l=20n nfin=1
Nbit3_1 drain3 VBN mid3 VSS nmos_rvt l=20n nfin=64
Nbit3_2 mid3 VBN source3 VSS nmos_rvt l=20n nfin=64
Rbit3 source3 VSS {357.61k*rscale}

* bit 2
Nswitch2 drain2 T2 ITRIM VSS nmos_slvt l=20n nfin=1
Ndump2 drain2 T2 dump VDD pmos_slvt l=20n nfin=1
Nbit2_1 drain2 VBN mid2 VSS nmos_rvt l=20n nfin=32
Nbit2_2 mid2 VBN source2 VSS nmos_rvt l=20n nfin=32
Rbit2 source2 VSS {715.22k*rscale}

* bit 1
Nswitch1 drain1 T1 ITRIM VSS nmos_slvt l=20n nfin=1
Ndump1 drain1 T1 dump VDD pmos_slvt l=20n nfin=1
Nbit1_1 drain1 VBN mid1 VSS nmos_rvt l=20n nfin=16
Nbit1_2 mid1 VBN source1 VSS nmos_rvt l=20n nfin=16
Rbit1 source1 VSS {1.4304meg*rscale}

* bit 0
Nswitch0 drain0 T0 ITRIM VSS nmos_slvt l=20n nfin=1
Ndump0 drain0 T0 dump VDD pmos_slvt l=20n nfin=1
Nbit0_1 drain0 VBN mid0 VSS nmos_rvt l=20n nfin=8
Nbit0_2 mid0 VBN source0 VSS nmos_rvt l=20n nfin=8
Rbit0 source0 VSS {2.8609meg*rscale}

* wire loads
Cw_drain_min drain_min VSS {cwire}
Cw_mid_min mid_min VSS {cwire}
Cw_source_min source_min VSS {cwire}
Cw_drain0 drain0 VSS {cwire}
Cw_mid0 mid0 VSS {cwire}
Cw_source0 source0 VSS {cwire}
Cw_drain1 drain1 VSS {cwire}
Cw_mid1 mid1 VSS {cwire}
Cw_source1 source1 VSS {cwire}
Cw_drain2 drain2 VSS {cwire}
Cw_mid2 mid2 VSS {cwire}
Cw_source2 source2 VSS {cwire}
Cw_drain3 drain3 VSS {cwire}
Cw_mid3 mid3 VSS {cwire}
Cw_source3 source3 VSS {cwire}
Cw_drain4 drain4 VSS {cwire}
Cw_mid4 mid4 VSS {cwire}
Cw_source4 source4 VSS {cwire}
Cw_drain5 drain5 VSS {cwire}
Cw_mid5 mid5 VSS {cwire}
Cw_source5 source5 VSS {cwire}
Cw_drain6 drain6 VSS {cwire}
Cw_mid6 mid6 VSS {cwire}
Cw_source6 source6 VSS {cwire}
Cw_drain7 drain7 VSS {cwire}
Cw_mid7 mid7 VSS {cwire}
Cw_source7 source7 VSS {cwire}
Cw_itrim ITRIM VSS {cwire}
Cw_dump dump VSS {cwire}
Cw_drain_base drain_base VSS {cwire}
Cw_mid_base mid_base VSS {cwire}
Cw_source_base source_base VSS {cwire}
.ends sl_trimdac
