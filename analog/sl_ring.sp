* sl_ring: five-stage current-starved ring with pause latch

.subckt sl_ring VDD VSS VCP VCN PAUSE RST NINJ CKDIV CKBUF

* Starve devices copy the sl_fsdac diodes one to one (lvt, 32 fins), so each
* stage slews at the band current on both edges. Switches are slvt with 24
* fins so their resistance stays small beside the starve and g stays near 1.

* stage 1 (n5 -> n1)
Nps1 p1 VCP VDD VDD pmos_lvt l=20n nfin=32
Npw1 n1 n5 p1 VDD pmos_slvt l=20n nfin=24
Nnw1 n1 n5 m1 VSS nmos_slvt l=20n nfin=24
Nns1 m1 VCN VSS VSS nmos_lvt l=20n nfin=32

* stage 2 (n1 -> n2)
Nps2 p2 VCP VDD VDD pmos_lvt l=20n nfin=32
Npw2 n2 n1 p2 VDD pmos_slvt l=20n nfin=24
Nnw2 n2 n1 m2 VSS nmos_slvt l=20n nfin=24
Nns2 m2 VCN VSS VSS nmos_lvt l=20n nfin=32

* stage 3 (n2 -> n3), n3 is the injection port
Nps3 p3 VCP VDD VDD pmos_lvt l=20n nfin=32
Npw3 NINJ n2 p3 VDD pmos_slvt l=20n nfin=24
Nnw3 NINJ n2 m3 VSS nmos_slvt l=20n nfin=24
Nns3 m3 VCN VSS VSS nmos_lvt l=20n nfin=32

* stage 4 (n3 -> n4)
Nps4 p4 VCP VDD VDD pmos_lvt l=20n nfin=32
Npw4 n4 NINJ p4 VDD pmos_slvt l=20n nfin=24
Nnw4 n4 NINJ m4 VSS nmos_slvt l=20n nfin=24
Nns4 m4 VCN VSS VSS nmos_lvt l=20n nfin=32

* stage 5 (n4 -> n5), the pause latch
* Block n5's rise while stop is high. The block device is as wide as the
* switch so the rising edge of this stage stays close to the others.
Nps5 p5 VCP VDD VDD pmos_lvt l=20n nfin=32
Npb5 q5 stop p5 VDD pmos_slvt l=20n nfin=24
Npw5 n5 n4 q5 VDD pmos_slvt l=20n nfin=24
Nnw5 n5 n4 m5 VSS nmos_slvt l=20n nfin=24
Nns5 m5 VCN VSS VSS nmos_lvt l=20n nfin=32

* hold n5 low while stopped
* The keeper acts only once n5 has fallen (t5 high), so a stop that arrives
* while n5 is high never cuts its high phase short.
Nkp5 n5 stop k5 VSS nmos_lvt l=20n nfin=1
Nkt5 k5 t5 VSS VSS nmos_lvt l=20n nfin=1
* No tie on k5: it floats only while the ring runs (t5 and stop low), not in a
* static state, and a tie there (k5 to VSS on stopb) left the noise chain
* deck's operating point unsolved at ss_hot.

* tap inverters, one on every node
* Every node carries the same tap, so every node sees the same load.
Ntp1 t1 n1 VDD VDD pmos_lvt l=20n nfin=3
Ntn1 t1 n1 VSS VSS nmos_lvt l=20n nfin=3
Ntp2 t2 n2 VDD VDD pmos_lvt l=20n nfin=3
Ntn2 t2 n2 VSS VSS nmos_lvt l=20n nfin=3
Ntp3 t3 NINJ VDD VDD pmos_lvt l=20n nfin=3
Ntn3 t3 NINJ VSS VSS nmos_lvt l=20n nfin=3
Ntp4 t4 n4 VDD VDD pmos_lvt l=20n nfin=3
Ntn4 t4 n4 VSS VSS nmos_lvt l=20n nfin=3
Ntp5 t5 n5 VDD VDD pmos_lvt l=20n nfin=3
Ntn5 t5 n5 VSS VSS nmos_lvt l=20n nfin=3

* output buffers
* CKDIV follows n4, one stage after the injected node, so that sl_inj's copy
* of DIV's path starts at the injection instant; CKBUF takes n2's tap.
Nbp2 CKBUF t2 VDD VDD pmos_lvt l=20n nfin=3
Nbn2 CKBUF t2 VSS VSS nmos_lvt l=20n nfin=3
Nbp4 CKDIV t4 VDD VDD pmos_lvt l=20n nfin=3
Nbn4 CKDIV t4 VSS VSS nmos_lvt l=20n nfin=3

* pause retiming latch: stopb = not(RST or PAUSE and (t1 or stop))
* PAUSE is taken only while n1 is low (t1 high). That window opens after n5
* has risen and closes more than two stage delays before n4 falls, so stop
* never moves while n5 is rising. RST sets stop at any time; the open ring
* then flushes every node to n5 n1 n2 n3 n4 = 0 1 0 1 0 within one period.
Nan1 stopb RST VSS VSS nmos_lvt l=20n nfin=1
Nan2 stopb PAUSE x VSS nmos_lvt l=20n nfin=1
Nan3 x t1 VSS VSS nmos_lvt l=20n nfin=1
Nan4 x stop VSS VSS nmos_lvt l=20n nfin=1
Nap1 y RST VDD VDD pmos_lvt l=20n nfin=1
Nap2 stopb PAUSE y VDD pmos_lvt l=20n nfin=1
Nap3 z t1 y VDD pmos_lvt l=20n nfin=1
Nap4 stopb stop z VDD pmos_lvt l=20n nfin=1
* x's complement to Nan3 and Nan4, so x = not(t1 or stop) is never left
* between off devices (PAUSE low, t1 and stop low). Nan2 then joins two
* equal levels until t1 rises, so PAUSE is still taken only with t1 high.
Nax1 w t1 VDD VDD pmos_lvt l=20n nfin=1
Nax2 x stop w VDD pmos_lvt l=20n nfin=1
* reset holds y at VSS, where Nap1 is off and, paused too, so are Nap2 and
* Nap3's far side; running (RST low), Nap1 holds y at VDD and this is off.
Nay y RST VSS VSS nmos_lvt l=20n nfin=1

* stop driver, loads the 24-fin block device
Nip stop stopb VDD VDD pmos_lvt l=20n nfin=3
Nin stop stopb VSS VSS nmos_lvt l=20n nfin=3

* wire loads
Cn1 n1 VSS {cwire}
Cn2 n2 VSS {cwire}
Cn3 NINJ VSS {cwire}
Cn4 n4 VSS {cwire}
Cn5 n5 VSS {cwire}
Cp1 p1 VSS {cwire}
Cp2 p2 VSS {cwire}
Cp3 p3 VSS {cwire}
Cp4 p4 VSS {cwire}
Cp5 p5 VSS {cwire}
Cq5 q5 VSS {cwire}
Cm1 m1 VSS {cwire}
Cm2 m2 VSS {cwire}
Cm3 m3 VSS {cwire}
Cm4 m4 VSS {cwire}
Cm5 m5 VSS {cwire}
Ck5 k5 VSS {cwire}
Ct1 t1 VSS {cwire}
Ct2 t2 VSS {cwire}
Ct3 t3 VSS {cwire}
Ct4 t4 VSS {cwire}
Ct5 t5 VSS {cwire}
Cckdiv CKDIV VSS {cwire}
Cckbuf CKBUF VSS {cwire}
Cstop stop VSS {cwire}
Cstopb stopb VSS {cwire}
Cx x VSS {cwire}
Cy y VSS {cwire}
Cz z VSS {cwire}
Cw w VSS {cwire}

.ends sl_ring
