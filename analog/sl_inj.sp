* sealock injector
.subckt sl_inj VDD VSS REF EN VCN NINJ REFB

* REF buffer, shared by injection, sampler and divider
Na1 ref_n REF VDD VDD pmos_lvt l=20n nfin=2
Na2 ref_n REF VSS VSS nmos_lvt l=20n nfin=2
Na3 REFB ref_n VDD VDD pmos_lvt l=20n nfin=3
Na4 REFB ref_n VSS VSS nmos_lvt l=20n nfin=3

* replica starved stage, half a ring stage
Nr1 replica REFB VDD VDD pmos_lvt l=20n nfin=4
Nr2 replica REFB replica_tail VSS nmos_lvt l=20n nfin=4
Nr3 replica_tail VCN VSS VSS nmos_lvt l=20n nfin=2

* instant: rises one replica delay after REFB
* gates sized as half the next ring stage plus its tap
Ni1 instant replica VDD VDD pmos_lvt l=20n nfin=5
Ni2 instant replica VSS VSS nmos_lvt l=20n nfin=5

* window end, one starved delay after the instant
Nw1 window_end instant VDD VDD pmos_lvt l=20n nfin=1
Nw2 window_end instant window_tail VSS nmos_lvt l=20n nfin=1
Nw3 window_tail VCN VSS VSS nmos_lvt l=20n nfin=1

* pull-up from REF's edge to the instant
Nu1 up_source bias_p VDD VDD pmos_lvt l=20n nfin=2
Nu2 up_gate ref_n up_source VDD pmos_lvt l=20n nfin=4
Nu3 NINJ instant up_gate VDD pmos_lvt l=20n nfin=4

* pull-down from the instant to the window end
Nd1 NINJ instant down_switch VSS nmos_lvt l=20n nfin=4
Nd2 down_switch window_end down_enable VSS nmos_lvt l=20n nfin=4
Nd3 down_enable EN down_sink VSS nmos_lvt l=20n nfin=4
Nd4 down_sink VCN VSS VSS nmos_lvt l=20n nfin=2

* pull-up bias mirrored from VCN, off while EN is low
Nm1 bias_p bias_p VDD VDD pmos_lvt l=20n nfin=1
Nm2 bias_p EN mirror VSS nmos_lvt l=20n nfin=2
Nm3 mirror VCN VSS VSS nmos_lvt l=20n nfin=1
Nm4 bias_p EN VDD VDD pmos_lvt l=20n nfin=1

* wire loads
Cref_n ref_n VSS {cwire}
CREFB REFB VSS {cwire}
Creplica replica VSS {cwire}
Creplica_tail replica_tail VSS {cwire}
Cinstant instant VSS {cwire}
Cwindow_end window_end VSS {cwire}
Cwindow_tail window_tail VSS {cwire}
Cup_source up_source VSS {cwire}
Cup_gate up_gate VSS {cwire}
CNINJ NINJ VSS {cwire}
Cdown_switch down_switch VSS {cwire}
Cdown_enable down_enable VSS {cwire}
Cdown_sink down_sink VSS {cwire}
Cbias_p bias_p VSS {cwire}
Cmirror mirror VSS {cwire}
.ends sl_inj
