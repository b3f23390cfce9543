* sealock phase sampler
.subckt sl_sampler VDD VSS CLK D Q

* strobe, CLK through an always-on pass gate like D's true side
* No delay of its own: the strobe and data_true cross the same kind of gate.
* The latch looks at D a few ps after its tail opens, longer when cold; an
* slvt strobe gate with a weak n side, against rvt drivers on D, takes that
* look-ahead out and its drift over temperature with it (balance -0.1 to
* +0.7 ps over the five corners with equal drivers on CLK and D).
Nk1 strobe VDD CLK VSS nmos_slvt l=20n nfin=1
Nk2 strobe VSS CLK VDD pmos_slvt l=20n nfin=3

* D and its complement, equally delayed
* An always-on pass gate matches the inverter's delay, so the pair
* crosses where D does; rvt, see the strobe.
Nt1 data_true VDD D VSS nmos_rvt l=20n nfin=1
Nt2 data_true VSS D VDD pmos_rvt l=20n nfin=1
Nc1 data_bar D VDD VDD pmos_rvt l=20n nfin=1
Nc2 data_bar D VSS VSS nmos_rvt l=20n nfin=1

* equal gate loads on both, n and p so the load is flat over the swing
* inverters into nodes of their own: load devices with drain on source left
* the ss_cold operating point of the alignment deck singular
Nd1 true_load data_true VSS VSS nmos_lvt l=20n nfin=1
Nd2 true_load data_true VDD VDD pmos_lvt l=20n nfin=1
Nd3 bar_load data_bar VSS VSS nmos_lvt l=20n nfin=1
Nd4 bar_load data_bar VDD VDD pmos_lvt l=20n nfin=1

* strong-arm latch
Ns1 tail strobe VSS VSS nmos_lvt l=20n nfin=8
Ns2 drain_n data_true tail VSS nmos_lvt l=20n nfin=4
Ns3 drain_p data_bar tail VSS nmos_lvt l=20n nfin=4
Ns4 out_n out_p drain_n VSS nmos_lvt l=20n nfin=2
Ns5 out_p out_n drain_p VSS nmos_lvt l=20n nfin=2
Ns6 out_n out_p VDD VDD pmos_lvt l=20n nfin=2
Ns7 out_p out_n VDD VDD pmos_lvt l=20n nfin=2
* precharge every node of the stack, so no decision remembers the last
Ns8 out_n strobe VDD VDD pmos_lvt l=20n nfin=1
Ns9 out_p strobe VDD VDD pmos_lvt l=20n nfin=1
Ns10 drain_n strobe VDD VDD pmos_lvt l=20n nfin=1
Ns11 drain_p strobe VDD VDD pmos_lvt l=20n nfin=1
* always-on path between the drains: once D moves under a raised strobe, the
* side whose input turned off still discharges, so no node floats mid-rail
Ns12 drain_n VDD drain_p VSS nmos_lvt l=20n nfin=1

* buffers, so the latch's inputs load the two sides alike whatever it holds
Ni1 set_b out_n VDD VDD pmos_lvt l=20n nfin=1
Ni2 set_b out_n VSS VSS nmos_lvt l=20n nfin=1
Ni3 reset_b out_p VDD VDD pmos_lvt l=20n nfin=1
Ni4 reset_b out_p VSS VSS nmos_lvt l=20n nfin=1

* SR latch, holds through the precharge
Nl1 Q reset_b q_mid VDD pmos_lvt l=20n nfin=2
Nl2 q_mid q_bar VDD VDD pmos_lvt l=20n nfin=2
Nl3 Q reset_b VSS VSS nmos_lvt l=20n nfin=2
Nl4 Q q_bar VSS VSS nmos_lvt l=20n nfin=2
Nl5 q_bar set_b qb_mid VDD pmos_lvt l=20n nfin=2
Nl6 qb_mid Q VDD VDD pmos_lvt l=20n nfin=2
Nl7 q_bar set_b VSS VSS nmos_lvt l=20n nfin=2
Nl8 q_bar Q VSS VSS nmos_lvt l=20n nfin=2

* wire loads
Ctrue_load true_load VSS {cwire}
Cbar_load bar_load VSS {cwire}
Cstrobe strobe VSS {cwire}
Cdata_true data_true VSS {cwire}
Cdata_bar data_bar VSS {cwire}
Ctail tail VSS {cwire}
Cdrain_n drain_n VSS {cwire}
Cdrain_p drain_p VSS {cwire}
Cout_n out_n VSS {cwire}
Cout_p out_p VSS {cwire}
Cset_b set_b VSS {cwire}
Creset_b reset_b VSS {cwire}
CQ Q VSS {cwire}
Cq_bar q_bar VSS {cwire}
Cq_mid q_mid VSS {cwire}
Cqb_mid qb_mid VSS {cwire}
.ends sl_sampler
