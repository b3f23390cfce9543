* sealock phase sampler
.subckt sl_sampler VDD VSS CLK D Q

* CKDIV buffer replica, tap and buffer of the ring
Nb1 clock_tap CLK VDD VDD pmos_lvt l=20n nfin=3
Nb2 clock_tap CLK VSS VSS nmos_lvt l=20n nfin=3
Nb3 clock_div clock_tap VDD VDD pmos_lvt l=20n nfin=3
Nb4 clock_div clock_tap VSS VSS nmos_lvt l=20n nfin=3
* rest of sl_div's CK load: 13 fins of gate there, 8 in the flop replica
Nb5 clock_load clock_div VDD VDD pmos_lvt l=20n nfin=2
Nb6 clock_load clock_div VSS VSS nmos_lvt l=20n nfin=3

* divider output flop replica, rising CK to DIV, at twice sl_div's size
* The latch's clock and precharge gates are about twice DIV's load, so the
* replica's last two stages are doubled and keep the divider's delay.
* precharge on the clock stands in for Nf7, Nf9 held on as with D high
Nf7 flop_qb clock_div VDD VDD pmos_lvt l=20n nfin=4
Nf8 flop_qb clock_div flop_c VSS nmos_lvt l=20n nfin=4
Nf9 flop_c VDD VSS VSS nmos_lvt l=20n nfin=4
* drain of sl_div's reset hold on its flop output, held off here
Nf13 flop_qb VDD VDD VDD pmos_lvt l=20n nfin=2
Nf10 strobe flop_qb VDD VDD pmos_lvt l=20n nfin=6
Nf11 strobe flop_qb VSS VSS nmos_lvt l=20n nfin=6

* D and its complement, equally delayed
* An always-on pass gate matches the inverter's delay, so the pair
* crosses where D does.
Nt1 data_true VDD D VSS nmos_lvt l=20n nfin=1
Nt2 data_true VSS D VDD pmos_lvt l=20n nfin=1
Nc1 data_bar D VDD VDD pmos_lvt l=20n nfin=1
Nc2 data_bar D VSS VSS nmos_lvt l=20n nfin=1

* equal gate loads on both, n and p so the load is flat over the swing
Nd1 VSS data_true VSS VSS nmos_lvt l=20n nfin=1
Nd2 VDD data_true VDD VDD pmos_lvt l=20n nfin=1
Nd3 VSS data_bar VSS VSS nmos_lvt l=20n nfin=1
Nd4 VDD data_bar VDD VDD pmos_lvt l=20n nfin=1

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
Cclock_tap clock_tap VSS {cwire}
Cclock_div clock_div VSS {cwire}
Cclock_load clock_load VSS {cwire}
Cflop_qb flop_qb VSS {cwire}
Cflop_c flop_c VSS {cwire}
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
