* sealock phase sampler
.subckt sl_sampler VDD VSS CLK D Q

* CKDIV buffer replica, tap and buffer of the ring
Nb1 clock_tap CLK VDD VDD pmos_lvt l=20n nfin=3
Nb2 clock_tap CLK VSS VSS nmos_lvt l=20n nfin=3
Nb3 clock_div clock_tap VDD VDD pmos_lvt l=20n nfin=3
Nb4 clock_div clock_tap VSS VSS nmos_lvt l=20n nfin=3
* rest of sl_div's CK load: 13 fins of gate there, 4 in the flop replica
Nb5 clock_load clock_div VDD VDD pmos_lvt l=20n nfin=4
Nb6 clock_load clock_div VSS VSS nmos_lvt l=20n nfin=5

* divider output flop replica, rising CK to DIV
* precharge on the clock stands in for Nf7, Nf9 held on as with D high
Nf7 flop_qb clock_div VDD VDD pmos_lvt l=20n nfin=2
Nf8 flop_qb clock_div flop_c VSS nmos_lvt l=20n nfin=2
Nf9 flop_c VDD VSS VSS nmos_lvt l=20n nfin=2
* drain of sl_div's reset hold on its flop output, held off here
Nf13 flop_qb VDD VDD VDD pmos_lvt l=20n nfin=1
Nf10 strobe flop_qb VDD VDD pmos_lvt l=20n nfin=3
Nf11 strobe flop_qb VSS VSS nmos_lvt l=20n nfin=3

* complement of D, so the latch sees a full-swing difference
Nc1 data_bar D VDD VDD pmos_lvt l=20n nfin=2
Nc2 data_bar D VSS VSS nmos_lvt l=20n nfin=2

* strong-arm latch
Ns1 tail strobe VSS VSS nmos_lvt l=20n nfin=4
Ns2 drain_n D tail VSS nmos_lvt l=20n nfin=4
Ns3 drain_p data_bar tail VSS nmos_lvt l=20n nfin=4
Ns4 out_n out_p drain_n VSS nmos_lvt l=20n nfin=2
Ns5 out_p out_n drain_p VSS nmos_lvt l=20n nfin=2
Ns6 out_n out_p VDD VDD pmos_lvt l=20n nfin=2
Ns7 out_p out_n VDD VDD pmos_lvt l=20n nfin=2
Ns8 out_n strobe VDD VDD pmos_lvt l=20n nfin=1
Ns9 out_p strobe VDD VDD pmos_lvt l=20n nfin=1
* keep a discharge path for both sides once D has moved on
Ns10 drain_n VDD drain_p VSS nmos_lvt l=20n nfin=1

* SR latch, holds through the precharge
Nl1 Q out_n VDD VDD pmos_lvt l=20n nfin=2
Nl2 Q q_bar VDD VDD pmos_lvt l=20n nfin=2
Nl3 Q out_n set_mid VSS nmos_lvt l=20n nfin=2
Nl4 set_mid q_bar VSS VSS nmos_lvt l=20n nfin=2
Nl5 q_bar out_p VDD VDD pmos_lvt l=20n nfin=2
Nl6 q_bar Q VDD VDD pmos_lvt l=20n nfin=2
Nl7 q_bar out_p reset_mid VSS nmos_lvt l=20n nfin=2
Nl8 reset_mid Q VSS VSS nmos_lvt l=20n nfin=2

* wire loads
Cclock_tap clock_tap VSS {cwire}
Cclock_div clock_div VSS {cwire}
Cclock_load clock_load VSS {cwire}
Cflop_qb flop_qb VSS {cwire}
Cflop_c flop_c VSS {cwire}
Cstrobe strobe VSS {cwire}
Cdata_bar data_bar VSS {cwire}
Ctail tail VSS {cwire}
Cdrain_n drain_n VSS {cwire}
Cdrain_p drain_p VSS {cwire}
Cout_n out_n VSS {cwire}
Cout_p out_p VSS {cwire}
CQ Q VSS {cwire}
Cq_bar q_bar VSS {cwire}
Cset_mid set_mid VSS {cwire}
Creset_mid reset_mid VSS {cwire}
.ends sl_sampler
