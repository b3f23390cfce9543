* sealock injector
.subckt sl_inj VDD VSS REF EN VCN NINJ REFB

* REF buffer, shared by injection, sampler and divider
Na1 ref_n REF VDD VDD pmos_lvt l=20n nfin=2
Na2 ref_n REF VSS VSS nmos_lvt l=20n nfin=2
Na3 REFB ref_n VDD VDD pmos_lvt l=20n nfin=3
Na4 REFB ref_n VSS VSS nmos_lvt l=20n nfin=3

* replica starved stage, scaled from a ring stage
* The instant gate is a quarter of the next stage's gates plus its tap; the
* starve is 14 of the ring's 32 fins, so the replica's delay scales as n2 to
* n3 does but runs about half of it, leaving room for the pull-up's shift of
* the effective instant. No enable in this stack: its node charge would
* share into the replica and cut the delay short.
Nr1 replica REFB VDD VDD pmos_slvt l=20n nfin=6
Nr2 replica REFB replica_tail VSS nmos_slvt l=20n nfin=8
Nr3 replica_tail VCN VSS VSS nmos_lvt l=20n nfin=14

* enable complement
Ne1 en_b EN VDD VDD pmos_lvt l=20n nfin=1
Ne2 en_b EN VSS VSS nmos_lvt l=20n nfin=1

* instant, rises one replica delay after REFB, held low by EN low
* series pull-up twice as wide as the pull-down
Ni1 instant_mid en_b VDD VDD pmos_slvt l=20n nfin=8
Ni2 instant replica instant_mid VDD pmos_slvt l=20n nfin=8
Ni3 instant replica VSS VSS nmos_slvt l=20n nfin=6
Ni4 instant en_b VSS VSS nmos_lvt l=20n nfin=1

* instant complement, ends the pull-up sharply
Nb1 instant_b instant VDD VDD pmos_lvt l=20n nfin=1
Nb2 instant_b instant VSS VSS nmos_lvt l=20n nfin=3

* window end, about two stage delays after the instant
* Two starve fins into an eight-fin lvt gate: the window must close before
* n3 rises again half a period on, or it holds the ring back.
Nw1 window_end instant VDD VDD pmos_lvt l=20n nfin=1
Nw2 window_end instant window_tail VSS nmos_lvt l=20n nfin=2
Nw3 window_tail VCN VSS VSS nmos_lvt l=20n nfin=2

* pull-up gate, low from REFB's rise to the instant
* EN low holds it high, so NINJ sees the same off drain either way.
Ng1 up_gate REFB VDD VDD pmos_lvt l=20n nfin=1
* wide, so the pull-up ends with the instant
Ng2 up_gate instant_b VDD VDD pmos_lvt l=20n nfin=3
Ng3 up_gate EN VDD VDD pmos_lvt l=20n nfin=1
Ng4 up_gate REFB gate_mid VSS nmos_lvt l=20n nfin=3
Ng5 gate_mid instant_b gate_low VSS nmos_lvt l=20n nfin=3
Ng6 gate_low EN VSS VSS nmos_lvt l=20n nfin=3

* pull-up from REFB's edge to the instant
* The only drain on NINJ is the gated switch, off outside the pulse. A
* quarter of a ring starve: the pull-up acts on the first half of the
* edge, where it moves the crossing most.
Nu1 up_source bias_p VDD VDD pmos_lvt l=20n nfin=2
Nu2 NINJ up_gate up_source VDD pmos_lvt l=20n nfin=4

* pull-down from the instant to the window end
* Sink equal to a ring starve; slvt switches keep it in saturation
Nd1 NINJ instant down_switch VSS nmos_slvt l=20n nfin=4
Nd2 down_switch window_end down_sink VSS nmos_lvt l=20n nfin=8
Nd3 down_sink VCN VSS VSS nmos_lvt l=20n nfin=32

* pull-up bias mirrored from VCN, off while EN is low
* Quarter of a ring starve, mirrored one to one into the pull-up
Nm1 bias_p bias_p VDD VDD pmos_lvt l=20n nfin=2
Nm2 bias_p EN mirror VSS nmos_lvt l=20n nfin=4
Nm3 mirror VCN VSS VSS nmos_lvt l=20n nfin=8
Nm4 bias_p EN VDD VDD pmos_lvt l=20n nfin=1

* wire loads
Cref_n ref_n VSS {cwire}
CREFB REFB VSS {cwire}
Creplica replica VSS {cwire}
Cen_b en_b VSS {cwire}
Cinstant_mid instant_mid VSS {cwire}
Cinstant_b instant_b VSS {cwire}
Creplica_tail replica_tail VSS {cwire}
Cinstant instant VSS {cwire}
Cwindow_end window_end VSS {cwire}
Cwindow_tail window_tail VSS {cwire}
Cup_gate up_gate VSS {cwire}
Cgate_mid gate_mid VSS {cwire}
Cgate_low gate_low VSS {cwire}
Cup_source up_source VSS {cwire}
CNINJ NINJ VSS {cwire}
Cdown_switch down_switch VSS {cwire}
Cdown_sink down_sink VSS {cwire}
Cbias_p bias_p VSS {cwire}
Cmirror mirror VSS {cwire}
.ends sl_inj
