* sealock bias
.subckt sl_bias VDD VSS EN VBN

* enable inverter
Ninv_p disable EN VDD VDD pmos_lvt l=20n nfin=1
Ninv_n disable EN VSS VSS nmos_lvt l=20n nfin=1

* pmos mirror
* stacked pairs raise the output resistance, so the core current follows VDD less
Nmirror_a1 mid_a gate_p VDD VDD pmos_lvt l=20n nfin=8
Nmirror_a2 gate_p gate_p mid_a VDD pmos_lvt l=20n nfin=8
Nmirror_b1 mid_b gate_p VDD VDD pmos_lvt l=20n nfin=8
Nmirror_b2 gate_n gate_p mid_b VDD pmos_lvt l=20n nfin=8

* reference diode
* sram flavour against the unit's rvt: the threshold step between the two,
* which barely moves with temperature, sets most of the 0.12 V across the
* resistor, and the diode's 3.8 times the unit's density adds a small PTAT
* rest. An rvt diode at 64 times the density (all PTAT) moved the trim DAC's
* Imin from 68 uA at ss_cold to 160 uA at ff_hot, which no band plan covers;
* this one holds 83 to 126 uA, most of it the resistors' own spread.
Ndiode_1 gate_n gate_n mid_diode VSS nmos_sram l=20n nfin=400
Ndiode_2 mid_diode gate_n VSS VSS nmos_sram l=20n nfin=400

* degenerated unit
* same stack, density and resistor drop as every trim DAC bit, 7.3 uA so the core outruns
* the filter's charging current at start-up
Nunit_1 gate_p gate_n mid_unit VSS nmos_rvt l=20n nfin=1536
Nunit_2 mid_unit gate_n source VSS nmos_rvt l=20n nfin=1536
Runit source VSS {16.02k*rscale}

* start-up
* kick pulls gate_p down and gate_n up until sense holds it off, 0.7 uA from EN once running
Rkick EN kick {1meg*rscale}
Nsense kick gate_n VSS VSS nmos_rvt l=20n nfin=2
Nkick gate_p kick gate_n VSS nmos_rvt l=20n nfin=1

* power down
Noff_p gate_p EN VDD VDD pmos_lvt l=20n nfin=1
Noff_n gate_n disable VSS VSS nmos_lvt l=20n nfin=1

* output filter
* 5.5 to 6 MHz pole with the trim DAC's 0.2 to 0.3 pF of gates
* Above the pole the trim DAC's gate-drain capacitance, whose drains ride on
* VDD with ITRIM, lifts VBN by 12% of a 20 MHz supply ripple (tt). With the
* stacks' output conductance that raises ITRIM 0.84% for 1% of VDD, which
* cancels most of the starved ring's -0.77: the chain's S is -0.22 to +0.25
* over the corners, most of it in quadrature.
Rfilter gate_n VBN {32k*rscale}
Cfilter VBN VSS {600f*cscale}

* wire loads
Cw_disable disable VSS {cwire}
Cw_mid_a mid_a VSS {cwire}
Cw_mid_b mid_b VSS {cwire}
Cw_gate_p gate_p VSS {cwire}
Cw_gate_n gate_n VSS {cwire}
Cw_mid_diode mid_diode VSS {cwire}
Cw_mid_unit mid_unit VSS {cwire}
Cw_source source VSS {cwire}
Cw_kick kick VSS {cwire}
Cw_vbn VBN VSS {cwire}
.ends sl_bias
