* Programmable TSPC divider
.subckt sl_div VDD VSS CK RST SYNC REFB N0 N1 N2 N3 N4 DIV

* Reset inverter
Nrp rstb RST VDD VDD pmos_lvt l=20n nfin=1
Nrn rstb RST VSS VSS nmos_lvt l=20n nfin=1

* Internal clock, held low in reset
* CKIB also foots the detector so it is opaque while CK is high
Ng1 ckib CK VDD VDD pmos_lvt l=20n nfin=2
Ng2 ckib rstb VDD VDD pmos_lvt l=20n nfin=2
Ng3 ckib CK g3 VSS nmos_lvt l=20n nfin=3
Ng4 g3 rstb VSS VSS nmos_lvt l=20n nfin=3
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
N0n b0u phase b0v VDD pmos_lvt l=20n nfin=1
N0o b0v n0b VDD VDD pmos_lvt l=20n nfin=1

* Count bit 1, ripple clocked by q0b
N1a b1a q1b VDD VDD pmos_lvt l=20n nfin=1
N1b b1x q0b b1a VDD pmos_lvt l=20n nfin=1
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

* Count bit 2, ripple clocked by q1b
* one fin: ripple stages run at half rate or less
N2a b2a q2b VDD VDD pmos_lvt l=20n nfin=1
N2b b2x q1b b2a VDD pmos_lvt l=20n nfin=1
N2c b2x q2b VSS VSS nmos_lvt l=20n nfin=1
N2d b2y q1b VDD VDD pmos_lvt l=20n nfin=1
N2e b2y b2x b2b VSS nmos_lvt l=20n nfin=1
N2f b2b q1b VSS VSS nmos_lvt l=20n nfin=1
N2g q2b b2y VDD VDD pmos_lvt l=20n nfin=1
N2h q2b q1b b2c VSS nmos_lvt l=20n nfin=1
N2i b2c b2y VSS VSS nmos_lvt l=20n nfin=1
* clear: q1b is forced high, so this stage is evaluating
N2j b2y force b2b VSS nmos_lvt l=20n nfin=1

* Count bit 3, ripple clocked by q2b
N3a b3a q3b VDD VDD pmos_lvt l=20n nfin=1
N3b b3x q2b b3a VDD pmos_lvt l=20n nfin=1
N3c b3x q3b VSS VSS nmos_lvt l=20n nfin=1
N3d b3y q2b VDD VDD pmos_lvt l=20n nfin=1
N3e b3y b3x b3b VSS nmos_lvt l=20n nfin=1
N3f b3b q2b VSS VSS nmos_lvt l=20n nfin=1
N3g q3b b3y VDD VDD pmos_lvt l=20n nfin=1
N3h q3b q2b b3c VSS nmos_lvt l=20n nfin=1
N3i b3c b3y VSS VSS nmos_lvt l=20n nfin=1
N3j b3y force b3b VSS nmos_lvt l=20n nfin=1

* Terminal count, clocked AOI latch open while CK is low
* high when every count bit weighted in N4..N1 is set, and never while loading
* the count only adds bits on its way up, so ripple steps cannot glitch it
* clock devices sit next to tc: the stack nodes must not share charge onto it
* three-fin pull-up: six in series must rise within half a period
Nta tca force VDD VDD pmos_lvt l=20n nfin=3
Ntc tcc q0b tca VDD pmos_lvt l=20n nfin=3
Ntd tcc N1 tca VDD pmos_lvt l=20n nfin=3
Nte tcd q1b tcc VDD pmos_lvt l=20n nfin=3
Ntf tcd N2 tcc VDD pmos_lvt l=20n nfin=3
Ntg tce q2b tcd VDD pmos_lvt l=20n nfin=3
Nth tce N3 tcd VDD pmos_lvt l=20n nfin=3
Nti tcb q3b tce VDD pmos_lvt l=20n nfin=3
Ntj tcb N4 tce VDD pmos_lvt l=20n nfin=3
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

* Hand the terminal count and the arm to the falling edge
* clocked latches, open while CK is high; the pull-up is clocked too,
* or the load would cut its own pulse short by clearing tc and the arm
Nla tcn tc tco VDD pmos_lvt l=20n nfin=1
Nlg tco ckib VDD VDD pmos_lvt l=20n nfin=1
Nlb tcn tc tcm VSS nmos_lvt l=20n nfin=1
Nlc tcm cki VSS VSS nmos_lvt l=20n nfin=1
Nld armn armq armo VDD pmos_lvt l=20n nfin=1
Nlh armo ckib VDD VDD pmos_lvt l=20n nfin=1
Nle armn armq armm VSS nmos_lvt l=20n nfin=1
Nlf armm cki VSS VSS nmos_lvt l=20n nfin=1
* hold both latches open-high in reset, where the internal clock stops low
Nli tcn rstb VDD VDD pmos_lvt l=20n nfin=1
Nlj armn rstb VDD VDD pmos_lvt l=20n nfin=1

* Load pulses, evaluated while CK is low
* force loads the count, load also sets the phase and clears the arm
Nfa head cki VDD VDD pmos_lvt l=20n nfin=2
Nfb force tcn head VDD pmos_lvt l=20n nfin=2
Nfc force armn head VDD pmos_lvt l=20n nfin=2
Nfd force cki VSS VSS nmos_lvt l=20n nfin=1
Nfe force rstb VDD VDD pmos_lvt l=20n nfin=1
Nff load armn head VDD pmos_lvt l=20n nfin=1
Nfg load cki VSS VSS nmos_lvt l=20n nfin=1
Nfh load RST VSS VSS nmos_lvt l=20n nfin=1
Nfi forceb force VDD VDD pmos_lvt l=20n nfin=1
Nfj forceb force VSS VSS nmos_lvt l=20n nfin=1

* SYNC inverted: the arm flop idles with D high, where a TSPC output does not glitch
Nsp syncb SYNC VDD VDD pmos_lvt l=20n nfin=1
Nsn syncb SYNC VSS VSS nmos_lvt l=20n nfin=1

* Arm flop on rising REFB, armed = SYNC and not RST
Naa arma syncb VDD VDD pmos_lvt l=20n nfin=1
Nab armp RST arma VDD pmos_lvt l=20n nfin=1
Nac armx REFB armp VDD pmos_lvt l=20n nfin=1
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

* Output flop on CK, as given
Nf1 fa phase VDD VDD pmos_lvt l=20n nfin=2
Nf2 fx CK fa VDD pmos_lvt l=20n nfin=2
Nf3 fx phase VSS VSS nmos_lvt l=20n nfin=2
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
Cw3 g3 VSS {cwire}
Cw4 cki VSS {cwire}
Cw5 n0b VSS {cwire}
Cw6 b0a VSS {cwire}
Cw7 b0x VSS {cwire}
Cw8 b0y VSS {cwire}
Cw9 b0b VSS {cwire}
Cw10 q0b VSS {cwire}
Cw11 b0c VSS {cwire}
Cw12 b0d VSS {cwire}
Cw13 b0u VSS {cwire}
Cw14 b0v VSS {cwire}
Cw15 b1a VSS {cwire}
Cw16 b1x VSS {cwire}
Cw18 b1y VSS {cwire}
Cw19 b1b VSS {cwire}
Cw20 q1b VSS {cwire}
Cw21 b1c VSS {cwire}
Cw22 b2a VSS {cwire}
Cw23 b2x VSS {cwire}
Cw24 b2y VSS {cwire}
Cw25 b2b VSS {cwire}
Cw26 q2b VSS {cwire}
Cw27 b2c VSS {cwire}
Cw28 b3a VSS {cwire}
Cw29 b3x VSS {cwire}
Cw30 b3y VSS {cwire}
Cw31 b3b VSS {cwire}
Cw32 q3b VSS {cwire}
Cw33 b3c VSS {cwire}
Cw34 tca VSS {cwire}
Cw35 tcb VSS {cwire}
Cw36 tcc VSS {cwire}
Cw37 tcd VSS {cwire}
Cw38 tce VSS {cwire}
Cw39 tc VSS {cwire}
Cw40 td0 VSS {cwire}
Cw41 td1 VSS {cwire}
Cw42 td2 VSS {cwire}
Cw43 td3 VSS {cwire}
Cw44 tcf VSS {cwire}
Cw45 tcn VSS {cwire}
Cw46 tcm VSS {cwire}
Cw74 tco VSS {cwire}
Cw75 armo VSS {cwire}
Cw47 armn VSS {cwire}
Cw48 armm VSS {cwire}
Cw49 head VSS {cwire}
Cw50 force VSS {cwire}
Cw51 load VSS {cwire}
Cw52 forceb VSS {cwire}
Cw53 arma VSS {cwire}
Cw54 armx VSS {cwire}
Cw55 armp VSS {cwire}
Cw56 army VSS {cwire}
Cw57 armb VSS {cwire}
Cw58 syncb VSS {cwire}
Cw59 armc VSS {cwire}
Cw60 armq VSS {cwire}
Cw61 pa VSS {cwire}
Cw62 px VSS {cwire}
Cw63 py VSS {cwire}
Cw64 pb VSS {cwire}
Cw65 phase VSS {cwire}
Cw66 pc VSS {cwire}
Cw67 fa VSS {cwire}
Cw68 fx VSS {cwire}
Cw69 fy VSS {cwire}
Cw70 fb VSS {cwire}
Cw71 fqb VSS {cwire}
Cw72 fc VSS {cwire}
Cw73 DIV VSS {cwire}
.ends sl_div
