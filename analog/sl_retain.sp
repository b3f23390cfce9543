* Clock retain gate and output buffer
.subckt sl_retain VDD VSS CKIN RETAIN CKOUT

* Invert RETAIN so the latch output is the enable
* one fin: a single flop input to drive
Nrp retb RETAIN VDD VDD pmos_lvt l=20n nfin=1
Nrn retb RETAIN VSS VSS nmos_lvt l=20n nfin=1

* First synchroniser flop, TSPC on rising CKIN
* two fins: gain for resolving a near-edge RETAIN
N1a a1 retb VDD VDD pmos_lvt l=20n nfin=2
N1b x1 CKIN a1 VDD pmos_lvt l=20n nfin=2
N1c x1 retb VSS VSS nmos_lvt l=20n nfin=2
N1d y1 CKIN VDD VDD pmos_lvt l=20n nfin=2
N1e y1 x1 b1 VSS nmos_lvt l=20n nfin=2
N1f b1 CKIN VSS VSS nmos_lvt l=20n nfin=2
N1g q1b y1 VDD VDD pmos_lvt l=20n nfin=2
N1h q1b CKIN c1 VSS nmos_lvt l=20n nfin=2
N1i c1 y1 VSS VSS nmos_lvt l=20n nfin=2

* Second synchroniser flop, samples the inverted output q1b
* q1b only dips low after an edge, which stage one ignores while CKIN is high
N2a a2 q1b VDD VDD pmos_lvt l=20n nfin=2
N2b x2 CKIN a2 VDD pmos_lvt l=20n nfin=2
N2c x2 q1b VSS VSS nmos_lvt l=20n nfin=2
N2d y2 CKIN VDD VDD pmos_lvt l=20n nfin=2
N2e y2 x2 b2 VSS nmos_lvt l=20n nfin=2
N2f b2 CKIN VSS VSS nmos_lvt l=20n nfin=2
* one fin: a slow q2b lets the latch close before q2b moves
N2g q2b y2 VDD VDD pmos_lvt l=20n nfin=1
N2h q2b CKIN c2 VSS nmos_lvt l=20n nfin=1
N2i c2 y2 VSS VSS nmos_lvt l=20n nfin=1

* Enable latch, open while CKIN is low
* both stages cut their pull-up while CKIN is high
N3a a3 q2b VDD VDD pmos_lvt l=20n nfin=1
N3b x3 CKIN a3 VDD pmos_lvt l=20n nfin=1
N3c x3 q2b VSS VSS nmos_lvt l=20n nfin=1
N3d b3 x3 VDD VDD pmos_lvt l=20n nfin=1
N3e en CKIN b3 VDD pmos_lvt l=20n nfin=1
N3f en x3 VSS VSS nmos_lvt l=20n nfin=1

* Gate, NAND of CKIN and the enable
* CKIN device next to the output: only it switches while enabled
* three-fin stack: its fall matches the two-fin pull-up's rise
N4a gn CKIN VDD VDD pmos_lvt l=20n nfin=2
N4b gn en VDD VDD pmos_lvt l=20n nfin=1
N4c gn CKIN d4 VSS nmos_lvt l=20n nfin=3
N4d d4 en VSS VSS nmos_lvt l=20n nfin=3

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
Ca1 a1 VSS {cwire}
Cx1 x1 VSS {cwire}
Cy1 y1 VSS {cwire}
Cb1 b1 VSS {cwire}
Cq1b q1b VSS {cwire}
Cc1 c1 VSS {cwire}
Ca2 a2 VSS {cwire}
Cx2 x2 VSS {cwire}
Cy2 y2 VSS {cwire}
Cb2 b2 VSS {cwire}
Cq2b q2b VSS {cwire}
Cc2 c2 VSS {cwire}
Ca3 a3 VSS {cwire}
Cx3 x3 VSS {cwire}
Cb3 b3 VSS {cwire}
Cen en VSS {cwire}
Cgn gn VSS {cwire}
Cd4 d4 VSS {cwire}
Cg1 g1 VSS {cwire}
Cg2 g2 VSS {cwire}
Cckout CKOUT VSS {cwire}
.ends sl_retain
