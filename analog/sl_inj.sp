* sealock injector
.subckt sl_inj VDD VSS REF EN VCN NINJ REFB

* REF buffer, shared by injection, sampler and divider
Na1 ref_n REF VDD VDD pmos_lvt l=20n nfin=2
Na2 ref_n REF VSS VSS nmos_lvt l=20n nfin=2
Na3 ref_buf ref_n VDD VDD pmos_lvt l=20n nfin=3
Na4 ref_buf ref_n VSS VSS nmos_lvt l=20n nfin=3

* REFB, a copy of DIV's path, so DIV lands on REFB where the injection is
* neutral. NINJ's free edge is not pulled where it crosses mid-rail about
* 2 ps after the pull-down gate rises through mid-rail, at every corner,
* while it lags the replica's mid-rail by 7 to 23 ps (the slow replica
* opens the pull-down through a pmos threshold). So the copy takes the
* replica and the pull-down gate with their loads, a copy of NINJ's fall,
* then the ring stage from NINJ to n4, n4's tap and the CKDIV buffer,
* sl_div's clock load and output flop. NINJ's fall and the stage are
* quarters, starved from VCN and a copy of sl_fsdac's VCP diode, so they
* follow the ring over the bands; the gates, tap, buffer and flop are full
* copies. The pull-down gate copy is a fin wider than the original and its
* switch twice as wide, which puts the copy's fall near the neutral edge.
* Gate loads here are inverters into a node of their own: a load device with
* its drain on its source left the ss_hot operating point singular.
* replica, with the replica's gate loads
Nk1 inst ref_buf VDD VDD pmos_slvt l=20n nfin=6
Nk2 inst ref_buf inst_tail VSS nmos_slvt l=20n nfin=8
Nk3 inst_tail VCN VSS VSS nmos_lvt l=20n nfin=5
Nk24 inst_load inst VDD VDD pmos_slvt l=20n nfin=3
Nk25 inst_load inst VSS VSS nmos_lvt l=20n nfin=2
* pull-down gate, with EN high and the window low
Nq1 down_high_copy VSS VDD VDD pmos_lvt l=20n nfin=4
Nq2 down_middle_copy VSS down_high_copy VDD pmos_lvt l=20n nfin=4
Nq3 down_copy inst down_middle_copy VDD pmos_lvt l=20n nfin=4
Nq4 down_copy inst VSS VSS nmos_lvt l=20n nfin=1
Nq5 down_copy VSS VSS VSS nmos_lvt l=20n nfin=1
Nq6 down_copy VSS VSS VSS nmos_lvt l=20n nfin=1
* NINJ's fall: the pull-down switch's copy (slvt) opens as the switch does
* into a quarter of NINJ's sinks (ring stage and pull-down, 80 fins on VCN),
* so this node falls with NINJ's slope into the stage after it
Nj1 ninj_copy down_copy VDD VDD pmos_lvt l=20n nfin=1
Nj2 ninj_copy down_copy ninj_sink VSS nmos_slvt l=20n nfin=8
Nj3 ninj_sink VCN VSS VSS nmos_lvt l=20n nfin=20
* a quarter of NINJ's drains: the ring stage's switches
Nj4 ninj_copy VDD VDD VDD pmos_slvt l=20n nfin=6
Nj5 ninj_copy VSS VSS VSS nmos_slvt l=20n nfin=6
* VCP for the stage, sl_fsdac's copy and diode at a quarter
Nv1 vcp_copy VCN VSS VSS nmos_lvt l=20n nfin=16
Nv2 vcp_copy vcp_copy VDD VDD pmos_lvt l=20n nfin=16
* ring stage NINJ to n4 at a quarter, starved a little harder than a quarter
* The injected NINJ fall is about 4 ps faster through to DIV than a free one
* (the pull-down adds its current), and the inverter gate loads below carry
* their Miller charge, so the stage copy's rising edge, set by its pmos
* starve, runs 13 fins where a true quarter has 8: at 10 the loop settled
* with DIV 4.6 to 6.5 ps before REFB at tt and the cold corners; at 12, 0.3
* to 1.5 ps before it, on the early side of the sampler's balance, so EARLY
* stayed one-sided at ff_cold; at 13 the settled DIV sits -1.2 to +0.4 ps
* from REFB and the loop locks at all five corners (loop bench). The nmos
* starve shapes only the stage's other edge; 12 fins, as tried.
Nk4 stage_p vcp_copy VDD VDD pmos_lvt l=20n nfin=13
Nk5 stage ninj_copy stage_p VDD pmos_slvt l=20n nfin=6
Nk6 stage ninj_copy stage_n VSS nmos_slvt l=20n nfin=6
Nk7 stage_n VCN VSS VSS nmos_lvt l=20n nfin=12
* next stage's gates at a quarter, less the full tap's excess
Nk8 stage_load stage VDD VDD pmos_slvt l=20n nfin=4
Nk9 stage_load stage VSS VSS nmos_slvt l=20n nfin=4
* tap and CKDIV buffer, as sl_ring's
Nk10 tap stage VDD VDD pmos_lvt l=20n nfin=3
Nk11 tap stage VSS VSS nmos_lvt l=20n nfin=3
Nk12 clock tap VDD VDD pmos_lvt l=20n nfin=3
Nk13 clock tap VSS VSS nmos_lvt l=20n nfin=3
* sl_div's clock inverter on CK, as a load
Nk14 clock_b clock VDD VDD pmos_lvt l=20n nfin=2
Nk15 clock_b clock VSS VSS nmos_lvt l=20n nfin=3
* sl_div's output flop from CK, its first two stages' clock gates as loads
* The precharge on the clock stands in for the first stage's clock gate
* and recharges flop_qb each REF period, where sl_div's does it from fy.
Nk16 clock_load clock VDD VDD pmos_lvt l=20n nfin=2
Nk17 clock_load clock VSS VSS nmos_lvt l=20n nfin=2
Nk18 flop_qb clock VDD VDD pmos_lvt l=20n nfin=2
Nk19 flop_qb clock flop_c VSS nmos_lvt l=20n nfin=2
Nk20 flop_c VDD VSS VSS nmos_lvt l=20n nfin=2
* drain of sl_div's reset hold on its flop output, held off here
Nk21 flop_qb VDD VDD VDD pmos_lvt l=20n nfin=1
Nk22 REFB flop_qb VDD VDD pmos_lvt l=20n nfin=3
Nk23 REFB flop_qb VSS VSS nmos_lvt l=20n nfin=3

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
* EN low: holds gate_low, and gate_mid through Ng5 while the replica is high,
* at VSS. Running, Ng6 holds gate_low there, so this tie never conducts.
Nt1 gate_low en_b VSS VSS nmos_lvt l=20n nfin=1

* window, rises a starved delay after the replica falls
* One fin starved from the pull-up mirror into 0.7 fF: about 2.5 ring
* stage delays, closing before n3 rises again at every band.
Nw1 window_source bias_p VDD VDD pmos_lvt l=20n nfin=1
Nw2 window replica window_source VDD pmos_lvt l=20n nfin=1
Nw3 window replica VSS VSS nmos_lvt l=20n nfin=1
Cw window VSS {0.7f*cscale}
* EN low: Nw1 is off (bias_p at VDD), so this holds window_source at VDD,
* where it rests between windows when running; off there, one fin of drain.
Nt2 window_source EN VDD VDD pmos_lvt l=20n nfin=1

* pull-down gate, high from the replica's fall to the window
* EN low holds it low. Three series pull-ups, so it opens late in the ramp.
Nh1 down_high en_b VDD VDD pmos_lvt l=20n nfin=3
Nh2 down_middle window down_high VDD pmos_lvt l=20n nfin=3
Nh3 down_gate replica down_middle VDD pmos_lvt l=20n nfin=3
Nh4 down_gate replica VSS VSS nmos_lvt l=20n nfin=1
Nh5 down_gate window VSS VSS nmos_lvt l=20n nfin=1
Nh6 down_gate en_b VSS VSS nmos_lvt l=20n nfin=1
* EN low: holds down_high, and down_middle through Nh2 while the window is
* low, at VDD. Running, Nh1 holds down_high there: this tie never conducts.
Nt3 down_high EN VDD VDD pmos_lvt l=20n nfin=1

* pull-up, on NINJ only through its gated switch
* Three quarters of a ring starve, for beta above 0.5 on early edges
Nu1 up_source bias_p VDD VDD pmos_lvt l=20n nfin=6
Nu2 NINJ up_gate up_source VDD pmos_lvt l=20n nfin=4
* EN low: Nu1 and Nu2 are both off, so this holds up_source at VDD, where
* Nu1 brings it between pulses when running; off there, one fin of drain
* beside Nu1's six and Nu2's four.
Nt4 up_source EN VDD VDD pmos_lvt l=20n nfin=1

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
Cinst_load inst_load VSS {cwire}
Cstage_load stage_load VSS {cwire}
Cclock_load clock_load VSS {cwire}
Cref_n ref_n VSS {cwire}
CREFB REFB VSS {cwire}
Cref_buf ref_buf VSS {cwire}
Cinst inst VSS {cwire}
Cinst_tail inst_tail VSS {cwire}
Cdown_high_copy down_high_copy VSS {cwire}
Cdown_middle_copy down_middle_copy VSS {cwire}
Cdown_copy down_copy VSS {cwire}
Cninj_copy ninj_copy VSS {cwire}
Cninj_sink ninj_sink VSS {cwire}
Cvcp_copy vcp_copy VSS {cwire}
Cstage_p stage_p VSS {cwire}
Cstage stage VSS {cwire}
Cstage_n stage_n VSS {cwire}
Ctap tap VSS {cwire}
Cclock clock VSS {cwire}
Cclock_b clock_b VSS {cwire}
Cflop_qb flop_qb VSS {cwire}
Cflop_c flop_c VSS {cwire}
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
