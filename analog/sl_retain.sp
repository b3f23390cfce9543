* Clock retain gate and output buffer
.subckt sl_retain VDD VSS CKIN RETAIN CKOUT

* Invert RETAIN for the first flop's input
Nrp retb RETAIN VDD VDD pmos_lvt l=20n nfin=1
Nrn retb RETAIN VSS VSS nmos_lvt l=20n nfin=1

* Invert CKIN, the second phase of every transmission gate
* strong beside its ten one-fin gates: the enable latch must close before the second flop's output moves
Ncp ckb CKIN VDD VDD pmos_lvt l=20n nfin=3
Ncn ckb CKIN VSS VSS nmos_lvt l=20n nfin=3

* First flop, master open while CKIN low (m1b = RETAIN sampled)
N1a m1 ckb retb VSS nmos_lvt l=20n nfin=1
N1b m1 CKIN retb VDD pmos_lvt l=20n nfin=1
N1c m1b m1 VDD VDD pmos_lvt l=20n nfin=1
N1d m1b m1 VSS VSS nmos_lvt l=20n nfin=1
N1e m1f m1b VDD VDD pmos_lvt l=20n nfin=1
N1f m1f m1b VSS VSS nmos_lvt l=20n nfin=1
N1g m1 CKIN m1f VSS nmos_lvt l=20n nfin=1
N1h m1 ckb m1f VDD pmos_lvt l=20n nfin=1

* First flop, slave open while CKIN high, set by RETAIN (q1b low holds)
* The set acts at once; the second flop and the latch keep it from the gate until CKIN is low.
N1i s1 CKIN m1b VSS nmos_lvt l=20n nfin=1
N1j s1 ckb m1b VDD pmos_lvt l=20n nfin=1
N1k p1 RETAIN VDD VDD pmos_lvt l=20n nfin=1
N1l q1b s1 p1 VDD pmos_lvt l=20n nfin=1
N1m q1b s1 VSS VSS nmos_lvt l=20n nfin=1
N1n q1b RETAIN VSS VSS nmos_lvt l=20n nfin=1
* RETAIN high: N1k is off and s1 settles high, so p1 has no other path;
* held at VSS, which also keeps N1l from fighting the set. Running
* (RETAIN low), N1k holds p1 at VDD and this tie is off.
N1t p1 RETAIN VSS VSS nmos_lvt l=20n nfin=1
N1o s1f q1b VDD VDD pmos_lvt l=20n nfin=1
N1p s1f q1b VSS VSS nmos_lvt l=20n nfin=1
N1q s1 ckb s1f VSS nmos_lvt l=20n nfin=1
N1r s1 CKIN s1f VDD pmos_lvt l=20n nfin=1

* Second flop, master open while CKIN low
N2a m2 ckb q1b VSS nmos_lvt l=20n nfin=1
N2b m2 CKIN q1b VDD pmos_lvt l=20n nfin=1
N2c m2b m2 VDD VDD pmos_lvt l=20n nfin=1
N2d m2b m2 VSS VSS nmos_lvt l=20n nfin=1
N2e m2f m2b VDD VDD pmos_lvt l=20n nfin=1
N2f m2f m2b VSS VSS nmos_lvt l=20n nfin=1
N2g m2 CKIN m2f VSS nmos_lvt l=20n nfin=1
N2h m2 ckb m2f VDD pmos_lvt l=20n nfin=1

* Second flop, slave open while CKIN high (q2b low holds)
N2i s2 CKIN m2b VSS nmos_lvt l=20n nfin=1
N2j s2 ckb m2b VDD pmos_lvt l=20n nfin=1
N2k q2b s2 VDD VDD pmos_lvt l=20n nfin=1
N2l q2b s2 VSS VSS nmos_lvt l=20n nfin=1
N2m s2f q2b VDD VDD pmos_lvt l=20n nfin=1
N2n s2f q2b VSS VSS nmos_lvt l=20n nfin=1
N2o s2 ckb s2f VSS nmos_lvt l=20n nfin=1
N2p s2 CKIN s2f VDD pmos_lvt l=20n nfin=1

* Enable latch, open while CKIN low (en high passes the clock)
N3a l3 ckb q2b VSS nmos_lvt l=20n nfin=1
N3b l3 CKIN q2b VDD pmos_lvt l=20n nfin=1
N3c l3b l3 VDD VDD pmos_lvt l=20n nfin=1
N3d l3b l3 VSS VSS nmos_lvt l=20n nfin=1
N3e en l3b VDD VDD pmos_lvt l=20n nfin=1
N3f en l3b VSS VSS nmos_lvt l=20n nfin=1
N3g l3 CKIN en VSS nmos_lvt l=20n nfin=1
N3h l3 ckb en VDD pmos_lvt l=20n nfin=1

* Gate, NAND of CKIN and the enable
* CKIN device next to the output: only it switches while enabled
* three-fin stack: its fall matches the two-fin pull-up's rise
N4a gn CKIN VDD VDD pmos_lvt l=20n nfin=2
N4b gn en VDD VDD pmos_lvt l=20n nfin=1
N4c gn CKIN d4 VSS nmos_lvt l=20n nfin=3
N4d d4 en VSS VSS nmos_lvt l=20n nfin=3
* enable low: N4d is off, and with CKIN low so is N4c; held at VDD, where
* N4c can't pull gn down. Enabled, N4d holds d4 at VSS and this tie is off.
N4t d4 en VDD VDD pmos_lvt l=20n nfin=1

* Output buffer, fan-out of about three a stage into 20 fF
N5a g1 gn VDD VDD pmos_lvt l=20n nfin=3
N5b g1 gn VSS VSS nmos_lvt l=20n nfin=3
N6a g2 g1 VDD VDD pmos_lvt l=20n nfin=8
N6b g2 g1 VSS VSS nmos_lvt l=20n nfin=8
* PMOS 26 to NMOS 22: equal rise and fall delay from CKIN
N7a CKOUT g2 VDD VDD pmos_lvt l=20n nfin=26
N7b CKOUT g2 VSS VSS nmos_lvt l=20n nfin=22

* Wire load on each local net
Cretb retb VSS {cwire}
Cckb ckb VSS {cwire}
Cm1 m1 VSS {cwire}
Cm1b m1b VSS {cwire}
Cm1f m1f VSS {cwire}
Cs1 s1 VSS {cwire}
Cp1 p1 VSS {cwire}
Cq1b q1b VSS {cwire}
Cs1f s1f VSS {cwire}
Cm2 m2 VSS {cwire}
Cm2b m2b VSS {cwire}
Cm2f m2f VSS {cwire}
Cs2 s2 VSS {cwire}
Cq2b q2b VSS {cwire}
Cs2f s2f VSS {cwire}
Cl3 l3 VSS {cwire}
Cl3b l3b VSS {cwire}
Cen en VSS {cwire}
Cgn gn VSS {cwire}
Cd4 d4 VSS {cwire}
Cg1 g1 VSS {cwire}
Cg2 g2 VSS {cwire}
Cckout CKOUT VSS {cwire}
.ends sl_retain
