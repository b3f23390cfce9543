* sealock injector
.subckt sl_inj VDD VSS REF EN VCN NINJ REFB

* REF buffer, shared by injection, sampler and divider
Na1 ref_n REF VDD VDD pmos_lvt l=20n nfin=2
Na2 ref_n REF VSS VSS nmos_lvt l=20n nfin=2
Na3 ref_buf ref_n VDD VDD pmos_lvt l=20n nfin=3
Na4 ref_buf ref_n VSS VSS nmos_lvt l=20n nfin=3

* sampler and divider clock: a starved stage after the buffer, then logic
* The injected edge must not move where the sampler balances. The part of
* REFB's delay starved from VCN (ten fins) follows the ring's stage delay
* over the bands, and the two inverters after it follow the divider's logic
* delay over the corners; this split was set by the alignment bench.
Nk1 refb_b ref_buf VDD VDD pmos_slvt l=20n nfin=6
Nk2 refb_b ref_buf refb_tail VSS nmos_slvt l=20n nfin=8
Nk3 refb_tail VCN VSS VSS nmos_lvt l=20n nfin=10
Nk6 refb_c refb_b VDD VDD pmos_lvt l=20n nfin=2
Nk7 refb_c refb_b VSS VSS nmos_lvt l=20n nfin=2
Nk8 refb_d refb_c VDD VDD pmos_lvt l=20n nfin=3
Nk9 refb_d refb_c VSS VSS nmos_lvt l=20n nfin=3
Nk4 REFB refb_d VDD VDD pmos_lvt l=20n nfin=3
Nk5 REFB refb_d VSS VSS nmos_lvt l=20n nfin=3

* replica starved stage, scaled from a ring stage
* The replica node carries about a quarter of a ring node's fins and its
* starve is 5 of the ring's 32, so its falling delay scales as n2 to n3
* does and the balance point of the two pulls lands on n3's free edge.
* No enable in this stack: its node charge would share into the replica
* and cut the delay short.
Nr1 replica ref_buf VDD VDD pmos_slvt l=20n nfin=6
Nr2 replica ref_buf replica_tail VSS nmos_slvt l=20n nfin=8
Nr3 replica_tail VCN VSS VSS nmos_lvt l=20n nfin=5

* enable complement
Ne1 en_b EN VDD VDD pmos_lvt l=20n nfin=1
Ne2 en_b EN VSS VSS nmos_lvt l=20n nfin=1

* pull-up gate, low from the buffered REF's rise until the replica falls
* Wide slvt pull-up on replica ends the pulse early in the replica's ramp.
Ng1 up_gate ref_buf VDD VDD pmos_lvt l=20n nfin=1
Ng2 up_gate replica VDD VDD pmos_slvt l=20n nfin=3
Ng3 up_gate EN VDD VDD pmos_lvt l=20n nfin=1
Ng4 up_gate ref_buf gate_mid VSS nmos_lvt l=20n nfin=3
Ng5 gate_mid replica gate_low VSS nmos_lvt l=20n nfin=2
Ng6 gate_low EN VSS VSS nmos_lvt l=20n nfin=3

* window, rises a starved delay after the replica falls
* One fin starved from the pull-up mirror into 0.7 fF: about 2.5 ring
* stage delays, closing before n3 rises again at every band.
Nw1 window_source bias_p VDD VDD pmos_lvt l=20n nfin=1
Nw2 window replica window_source VDD pmos_lvt l=20n nfin=1
Nw3 window replica VSS VSS nmos_lvt l=20n nfin=1
Cw window VSS {0.7f*cscale}

* pull-down gate, high from the replica's fall to the window
* EN low holds it low. Three series pull-ups, so it opens late in the ramp.
Nh1 down_high en_b VDD VDD pmos_lvt l=20n nfin=3
Nh2 down_middle window down_high VDD pmos_lvt l=20n nfin=3
Nh3 down_gate replica down_middle VDD pmos_lvt l=20n nfin=3
Nh4 down_gate replica VSS VSS nmos_lvt l=20n nfin=1
Nh5 down_gate window VSS VSS nmos_lvt l=20n nfin=1
Nh6 down_gate en_b VSS VSS nmos_lvt l=20n nfin=1

* pull-up, on NINJ only through its gated switch
* Three quarters of a ring starve, for beta above 0.5 on early edges
Nu1 up_source bias_p VDD VDD pmos_lvt l=20n nfin=6
Nu2 NINJ up_gate up_source VDD pmos_lvt l=20n nfin=4

* pull-down, on NINJ only through its gated switch
* One and a half ring starves, for beta above 0.5 on late edges; the
* slvt switch keeps the sink in saturation with four fins on NINJ.
Nd1 NINJ down_gate down_sink VSS nmos_slvt l=20n nfin=4
Nd2 down_sink VCN VSS VSS nmos_lvt l=20n nfin=48

* pull-up bias mirrored from VCN, no current while EN is low
* Quarter of a ring starve, mirrored three to one into the pull-up
Nm1 bias_p bias_p VDD VDD pmos_lvt l=20n nfin=2
Nm2 bias_p EN mirror VSS nmos_lvt l=20n nfin=4
Nm3 mirror VCN VSS VSS nmos_lvt l=20n nfin=8
Nm4 bias_p EN VDD VDD pmos_lvt l=20n nfin=1

* wire loads
Cref_n ref_n VSS {cwire}
CREFB REFB VSS {cwire}
Cref_buf ref_buf VSS {cwire}
Crefb_b refb_b VSS {cwire}
Crefb_tail refb_tail VSS {cwire}
Crefb_c refb_c VSS {cwire}
Crefb_d refb_d VSS {cwire}
Creplica replica VSS {cwire}
Creplica_tail replica_tail VSS {cwire}
Cen_b en_b VSS {cwire}
Cup_gate up_gate VSS {cwire}
Cgate_mid gate_mid VSS {cwire}
Cgate_low gate_low VSS {cwire}
Cwindow_source window_source VSS {cwire}
Cwindow window VSS {cwire}
Cdown_high down_high VSS {cwire}
Cdown_middle down_middle VSS {cwire}
Cdown_gate down_gate VSS {cwire}
Cup_source up_source VSS {cwire}
CNINJ NINJ VSS {cwire}
Cdown_sink down_sink VSS {cwire}
Cbias_p bias_p VSS {cwire}
Cmirror mirror VSS {cwire}
.ends sl_inj
