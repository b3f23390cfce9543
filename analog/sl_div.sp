* Programmable TSPC divider
.subckt sl_div VDD VSS CK RST SYNC REFB N0 N1 N2 N3 N4 DIV

* Reset inverter
Nrp rstb RST VDD VDD pmos_lvt l=20n nfin=1
Nrn rstb RST VSS VSS nmos_lvt l=20n nfin=1

* Internal clock
* CK carries 13 fins of gate in all, 5 here and 8 in the output flop, which the sampler's replica copies
* not gated by RST: the ring stops CK low whenever the divider is held
Ng1 ckib CK VDD VDD pmos_lvt l=20n nfin=2
Ng3 ckib CK VSS VSS nmos_lvt l=20n nfin=3
* about twenty clock gates to drive
Ng5 cki ckib VDD VDD pmos_lvt l=20n nfin=4
Ng6 cki ckib VSS VSS nmos_lvt l=20n nfin=4

* N0 inverted for the odd half
Nip n0b N0 VDD VDD pmos_lvt l=20n nfin=1
Nin n0b N0 VSS VSS nmos_lvt l=20n nfin=1

* Count bit 0, toggles on every internal clock edge
* output q0b is the inverted count bit
N0a b0a q0b VDD VDD pmos_lvt l=20n nfin=2
N0b b0x cki b0a VDD pmos_lvt l=20n nfin=2
N0c b0x q0b VSS VSS nmos_lvt l=20n nfin=2
N0d b0y cki VDD VDD pmos_lvt l=20n nfin=2
N0e b0y b0x b0b VSS nmos_lvt l=20n nfin=2
N0f b0b cki VSS VSS nmos_lvt l=20n nfin=2
N0g q0b b0y VDD VDD pmos_lvt l=20n nfin=2
N0h q0b cki b0c VSS nmos_lvt l=20n nfin=2
N0i b0c b0y VSS VSS nmos_lvt l=20n nfin=2
* Load bit 0 while the clock is low, so nothing fights
* one fin: the stage behind is floating then
* set (start at one) in the high half or for even N
N0j q0b force b0d VSS nmos_lvt l=20n nfin=1
N0k b0d phase VSS VSS nmos_lvt l=20n nfin=1
N0l b0d n0b VSS VSS nmos_lvt l=20n nfin=1
* clear (start at zero) in the low half of an odd N
N0m q0b forceb b0u VDD pmos_lvt l=20n nfin=1
N0n b0u n0b b0v VDD pmos_lvt l=20n nfin=1
N0o b0v phase VDD VDD pmos_lvt l=20n nfin=1
* held: every count bit at one, where each stage's clock and data sit low
N0r q0b RST VSS VSS nmos_lvt l=20n nfin=1
* b0u sits between two off devices for an even N
N0s b0u rstb VDD VDD pmos_lvt l=20n nfin=1

* Count bit 1, ripple clocked by q0b
* rvt clock device in the first stage of each ripple bit: its output floats through
* a high clock phase of up to four CK periods, and lvt leakage lifted it at 1.4 GHz
N1a b1a q1b VDD VDD pmos_lvt l=20n nfin=1
N1b b1x q0b b1a VDD pmos_rvt l=20n nfin=1
N1c b1x q1b VSS VSS nmos_lvt l=20n nfin=1
N1d b1y q0b VDD VDD pmos_lvt l=20n nfin=1
N1e b1y b1x b1b VSS nmos_lvt l=20n nfin=1
N1f b1b q0b VSS VSS nmos_lvt l=20n nfin=1
N1g q1b b1y VDD VDD pmos_lvt l=20n nfin=1
N1h q1b q0b b1c VSS nmos_lvt l=20n nfin=1
N1i b1c b1y VSS VSS nmos_lvt l=20n nfin=1
* clear through the clock device: only while q0b is high, so the precharge
* is never fought and b1y is back high before q0b next rises
N1j b1y force b1b VSS nmos_lvt l=20n nfin=1
* q1b is floating while q0b is low: set it directly
N1k q1b forceb VDD VDD pmos_lvt l=20n nfin=1
N1r q1b RST VSS VSS nmos_lvt l=20n nfin=1

* Count bit 2, ripple clocked by q1b
* one fin: ripple stages run at half rate or less
N2a b2a q2b VDD VDD pmos_lvt l=20n nfin=1
N2b b2x q1b b2a VDD pmos_rvt l=20n nfin=1
N2c b2x q2b VSS VSS nmos_lvt l=20n nfin=1
N2d b2y q1b VDD VDD pmos_lvt l=20n nfin=1
N2e b2y b2x b2b VSS nmos_lvt l=20n nfin=1
N2f b2b q1b VSS VSS nmos_lvt l=20n nfin=1
N2g q2b b2y VDD VDD pmos_lvt l=20n nfin=1
N2h q2b q1b b2c VSS nmos_lvt l=20n nfin=1
N2i b2c b2y VSS VSS nmos_lvt l=20n nfin=1
* clear: q1b is forced high, so this stage is evaluating
N2j b2y force b2b VSS nmos_lvt l=20n nfin=1
N2r q2b RST VSS VSS nmos_lvt l=20n nfin=1

* Count bit 3, ripple clocked by q2b
N3a b3a q3b VDD VDD pmos_lvt l=20n nfin=1
N3b b3x q2b b3a VDD pmos_rvt l=20n nfin=1
N3c b3x q3b VSS VSS nmos_lvt l=20n nfin=1
N3d b3y q2b VDD VDD pmos_lvt l=20n nfin=1
N3e b3y b3x b3b VSS nmos_lvt l=20n nfin=1
N3f b3b q2b VSS VSS nmos_lvt l=20n nfin=1
N3g q3b b3y VDD VDD pmos_lvt l=20n nfin=1
N3h q3b q2b b3c VSS nmos_lvt l=20n nfin=1
N3i b3c b3y VSS VSS nmos_lvt l=20n nfin=1
N3j b3y force b3b VSS nmos_lvt l=20n nfin=1
N3r q3b RST VSS VSS nmos_lvt l=20n nfin=1

* Terminal count, clocked AOI latch open while CK is low
* high when every count bit weighted in N4..N1 is set, and never while loading
* the count only adds bits on its way up, so ripple steps cannot glitch it
* the pull-up hangs from VDD, so held at all ones its nodes sit at VDD, and the
* clock devices sit next to tc: the stack nodes must not share charge onto it
* three-fin pull-up: six in series must rise within half a period
Ntc tca q0b VDD VDD pmos_lvt l=20n nfin=3
Ntd tca N1 VDD VDD pmos_lvt l=20n nfin=3
Nte tcc q1b tca VDD pmos_lvt l=20n nfin=3
Ntf tcc N2 tca VDD pmos_lvt l=20n nfin=3
Ntg tcd q2b tcc VDD pmos_lvt l=20n nfin=3
Nth tcd N3 tcc VDD pmos_lvt l=20n nfin=3
Nti tce q3b tcd VDD pmos_lvt l=20n nfin=3
Ntj tce N4 tcd VDD pmos_lvt l=20n nfin=3
Nta tcb force tce VDD pmos_lvt l=20n nfin=3
Ntb tc cki tcb VDD pmos_lvt l=20n nfin=3
Ntt tc ckib tcf VSS nmos_lvt l=20n nfin=2
Ntk tcf q0b td0 VSS nmos_lvt l=20n nfin=1
Ntl td0 N1 VSS VSS nmos_lvt l=20n nfin=1
Ntm tcf q1b td1 VSS nmos_lvt l=20n nfin=1
Ntn td1 N2 VSS VSS nmos_lvt l=20n nfin=1
Nto tcf q2b td2 VSS nmos_lvt l=20n nfin=1
Ntp td2 N3 VSS VSS nmos_lvt l=20n nfin=1
Ntq tcf q3b td3 VSS nmos_lvt l=20n nfin=1
Ntr td3 N4 VSS VSS nmos_lvt l=20n nfin=1
Nts tcf force VSS VSS nmos_lvt l=20n nfin=1
* held at all ones, every term is off: a term whose N bit is 0 needs its own path
Ntu td0 RST VSS VSS nmos_lvt l=20n nfin=1
Ntv td1 RST VSS VSS nmos_lvt l=20n nfin=1
Ntw td2 RST VSS VSS nmos_lvt l=20n nfin=1
Ntx td3 RST VSS VSS nmos_lvt l=20n nfin=1

* Hand the terminal count and the arm to the falling edge
* clocked latches, open while CK is high; the pull-up is clocked too, or the load
* would cut its own pulse short by clearing tc and the arm
* clock devices next to the outputs: tc and armq move while the latches hold, and
* a data device there would share its foot's charge onto tcn or armn
Nla tcn ckib tco VDD pmos_lvt l=20n nfin=1
Nlg tco tc VDD VDD pmos_lvt l=20n nfin=1
Nlb tcn cki tcm VSS nmos_lvt l=20n nfin=1
Nlc tcm tc VSS VSS nmos_lvt l=20n nfin=1
Nld armn ckib armo VDD pmos_lvt l=20n nfin=1
Nlh armo armq VDD VDD pmos_lvt l=20n nfin=1
Nle armn cki armm VSS nmos_lvt l=20n nfin=1
Nlf armm armq VSS VSS nmos_lvt l=20n nfin=1
* hold both latches open-high in reset, where the internal clock stops low
Nli tcn rstb VDD VDD pmos_lvt l=20n nfin=1
Nlj armn rstb VDD VDD pmos_lvt l=20n nfin=1
* tc and armq are low in reset, so each foot sits between two off devices
Nlk tcm RST VSS VSS nmos_lvt l=20n nfin=1
Nll armm RST VSS VSS nmos_lvt l=20n nfin=1

* Load pulses, evaluated while CK is low
* force loads the count, load also sets the phase and clears the arm
Nfa head cki VDD VDD pmos_lvt l=20n nfin=2
Nfb force tcn head VDD pmos_lvt l=20n nfin=2
Nfc force armn head VDD pmos_lvt l=20n nfin=2
Nfd force cki VSS VSS nmos_lvt l=20n nfin=1
* force stays high from reset until the first CK edge, so release loads the count
Nfe force rstb VDD VDD pmos_lvt l=20n nfin=1
Nff load armn head VDD pmos_lvt l=20n nfin=1
Nfg load cki VSS VSS nmos_lvt l=20n nfin=1
Nfh load RST VSS VSS nmos_lvt l=20n nfin=1
* forceb stays high in reset, so the set devices do not fight the held count
Nfi forceb force VDD VDD pmos_lvt l=20n nfin=1
Nfk forceb rstb VDD VDD pmos_lvt l=20n nfin=1
Nfj forceb force forcem VSS nmos_lvt l=20n nfin=1
Nfm forcem rstb VSS VSS nmos_lvt l=20n nfin=1

* SYNC inverted: the arm flop idles with D high, where a TSPC output does not glitch
Nsp syncb SYNC VDD VDD pmos_lvt l=20n nfin=1
Nsn syncb SYNC VSS VSS nmos_lvt l=20n nfin=1

* Arm flop on rising REFB, armed = SYNC and not RST
Naa arma REFB VDD VDD pmos_lvt l=20n nfin=1
Nac armx syncb arma VDD pmos_lvt l=20n nfin=1
Nad armx syncb VSS VSS nmos_lvt l=20n nfin=1
Nae armx RST VSS VSS nmos_lvt l=20n nfin=1
Naf army REFB VDD VDD pmos_lvt l=20n nfin=1
Nag army armx armb VSS nmos_lvt l=20n nfin=1
Nah armb REFB VSS VSS nmos_lvt l=20n nfin=1
Naj armq army VDD VDD pmos_lvt l=20n nfin=1
Nak armq REFB armc VSS nmos_lvt l=20n nfin=1
Nal armc army VSS VSS nmos_lvt l=20n nfin=1
* clear once the load is taken, while REFB is still high:
* cut the discharge and recharge army
Nam armx load VSS VSS nmos_lvt l=20n nfin=1
Nan army armn head VDD pmos_lvt l=20n nfin=1
* held disarmed; armb would sit between two off devices
Nao armq RST VSS VSS nmos_lvt l=20n nfin=1
Nap armb RST VSS VSS nmos_lvt l=20n nfin=1

* Phase, toggles on each terminal count, high in the high half
Npa pa phase VDD VDD pmos_lvt l=20n nfin=1
Npb px tc pa VDD pmos_lvt l=20n nfin=1
Npc px phase VSS VSS nmos_lvt l=20n nfin=1
Npd py tc VDD VDD pmos_lvt l=20n nfin=1
Npe py px pb VSS nmos_lvt l=20n nfin=1
Npf pb tc VSS VSS nmos_lvt l=20n nfin=1
Npg phase py VDD VDD pmos_lvt l=20n nfin=1
Nph phase tc pc VSS nmos_lvt l=20n nfin=1
Npi pc py VSS VSS nmos_lvt l=20n nfin=1
* set on load, clear in reset; tc is low for both
Npj phase armn head VDD pmos_lvt l=20n nfin=1
Npk phase RST VSS VSS nmos_lvt l=20n nfin=1

* Mask after a SYNC load: DIV stays low until the first terminal count, so it
* next rises at edge N and not at the first edge after the load
Nma mask armn head VDD pmos_lvt l=20n nfin=1
Nmb mask tc VSS VSS nmos_lvt l=20n nfin=1
Nmc mask RST VSS VSS nmos_lvt l=20n nfin=1
Nmd maskb mask VDD VDD pmos_lvt l=20n nfin=1
Nme maskb mask VSS VSS nmos_lvt l=20n nfin=1

* Output flop on CK, as given, with the mask in its first stage
Nf1 fa phase VDD VDD pmos_lvt l=20n nfin=2
Nf1m fa maskb VDD VDD pmos_lvt l=20n nfin=2
Nf2 fx CK fa VDD pmos_lvt l=20n nfin=2
Nf3 fx phase fd VSS nmos_lvt l=20n nfin=2
Nf3m fd maskb VSS VSS nmos_lvt l=20n nfin=2
Nf4 fy CK VDD VDD pmos_lvt l=20n nfin=2
Nf5 fy fx fb VSS nmos_lvt l=20n nfin=2
Nf6 fb CK VSS VSS nmos_lvt l=20n nfin=2
Nf7 fqb fy VDD VDD pmos_lvt l=20n nfin=2
Nf8 fqb CK fc VSS nmos_lvt l=20n nfin=2
Nf9 fc fy VSS VSS nmos_lvt l=20n nfin=2
Nf10 DIV fqb VDD VDD pmos_lvt l=20n nfin=3
Nf11 DIV fqb VSS VSS nmos_lvt l=20n nfin=3
* hold DIV low in reset whichever level CK stops at
Nf12 fx rstb VDD VDD pmos_lvt l=20n nfin=1
Nf13 fqb rstb VDD VDD pmos_lvt l=20n nfin=1

* Wire load on each local net
Cw1 rstb VSS {cwire}
Cw2 ckib VSS {cwire}
Cw3 cki VSS {cwire}
Cw4 n0b VSS {cwire}
Cw5 b0a VSS {cwire}
Cw6 q0b VSS {cwire}
Cw7 b0x VSS {cwire}
Cw8 b0y VSS {cwire}
Cw9 b0b VSS {cwire}
Cw10 b0c VSS {cwire}
Cw11 force VSS {cwire}
Cw12 b0d VSS {cwire}
Cw13 phase VSS {cwire}
Cw14 forceb VSS {cwire}
Cw15 b0u VSS {cwire}
Cw16 b0v VSS {cwire}
Cw17 b1a VSS {cwire}
Cw18 q1b VSS {cwire}
Cw19 b1x VSS {cwire}
Cw20 b1y VSS {cwire}
Cw21 b1b VSS {cwire}
Cw22 b1c VSS {cwire}
Cw23 b2a VSS {cwire}
Cw24 q2b VSS {cwire}
Cw25 b2x VSS {cwire}
Cw26 b2y VSS {cwire}
Cw27 b2b VSS {cwire}
Cw28 b2c VSS {cwire}
Cw29 b3a VSS {cwire}
Cw30 q3b VSS {cwire}
Cw31 b3x VSS {cwire}
Cw32 b3y VSS {cwire}
Cw33 b3b VSS {cwire}
Cw34 b3c VSS {cwire}
Cw35 tca VSS {cwire}
Cw36 tcc VSS {cwire}
Cw37 tcd VSS {cwire}
Cw38 tce VSS {cwire}
Cw39 tcb VSS {cwire}
Cw40 tc VSS {cwire}
Cw41 tcn VSS {cwire}
Cw42 tco VSS {cwire}
Cw43 tcm VSS {cwire}
Cwl2 armm VSS {cwire}
Cw44 armn VSS {cwire}
Cw45 armq VSS {cwire}
Cw46 armo VSS {cwire}
Cw47 head VSS {cwire}
Cw48 load VSS {cwire}
Cw49 forcem VSS {cwire}
Cw50 syncb VSS {cwire}
Cw51 arma VSS {cwire}
Cw52 armx VSS {cwire}
Cw53 army VSS {cwire}
Cw54 armb VSS {cwire}
Cw55 armc VSS {cwire}
Cw56 pa VSS {cwire}
Cw57 px VSS {cwire}
Cw58 py VSS {cwire}
Cw59 pb VSS {cwire}
Cw60 pc VSS {cwire}
Cw61 mask VSS {cwire}
Cw62 maskb VSS {cwire}
Cw63 fa VSS {cwire}
Cw64 fx VSS {cwire}
Cw65 fd VSS {cwire}
Cw66 fy VSS {cwire}
Cw67 fb VSS {cwire}
Cw68 fqb VSS {cwire}
Cw69 fc VSS {cwire}
Cw70 DIV VSS {cwire}
Cwt1 tcf VSS {cwire}
Cwt2 td0 VSS {cwire}
Cwt3 td1 VSS {cwire}
Cwt4 td2 VSS {cwire}
Cwt5 td3 VSS {cwire}
.ends sl_div
