* sampler balance, DIV against its strobe, ramped within one run
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include clock.sp
.option method=trap

* supplies ramped from 0 V: the flop copy's dynamic nodes have no cold operating point
vdd vdd 0 pwl(0 0 50p {vdd})
vbench vddb 0 pwl(0 0 50p {vdd})

* CLK as REFB: 15 ps edges through a 3-fin inverter, as sl_inj drives it
* clock.sp holds clock_source, one falling edge a decision; each decision
* moves it one ramp step against DIV.
Ncp clock clock_source vdd vdd pmos_lvt l=20n nfin=3
Ncn clock clock_source 0 0 nmos_lvt l=20n nfin=3
cclock clock 0 {cwire}
xarm_load 0 vddb clock arm_load INVx1_ASAP7_75t_R

* DIV from a copy of the divider's clock path and output flop
* CK as a ring node through the ring's tap and CKDIV buffer; the flop's D
* toggles each CK period, so DIV rises every second CK rise.
vck_source ck_source 0 pulse({vdd} 0 {tstart-period/4} 20p 20p {period/4-20p} {period/2})
vphase_source phase_source 0 pulse(0 {vdd} {tstart-period/2} 10p 10p {period/2-10p} {period})
xck_in 0 vddb ck_source ck_node INVx1_ASAP7_75t_R
xphase_in 0 vddb phase_source phase INVx1_ASAP7_75t_R
Ntap_p tap ck_node vdd vdd pmos_lvt l=20n nfin=3
Ntap_n tap ck_node 0 0 nmos_lvt l=20n nfin=3
Nbuf_p ckdiv tap vdd vdd pmos_lvt l=20n nfin=3
Nbuf_n ckdiv tap 0 0 nmos_lvt l=20n nfin=3
* rest of sl_div's CK load, its clock inverter
Nck_p ck_load ckdiv vdd vdd pmos_lvt l=20n nfin=2
Nck_n ck_load ckdiv 0 0 nmos_lvt l=20n nfin=3
* sl_div's output flop as drawn there, reset hold off
Nf1 fa phase vdd vdd pmos_lvt l=20n nfin=2
Nf2 fx ckdiv fa vdd pmos_lvt l=20n nfin=2
Nf3 fx phase 0 0 nmos_lvt l=20n nfin=2
Nf4 fy ckdiv vdd vdd pmos_lvt l=20n nfin=2
Nf5 fy fx fb 0 nmos_lvt l=20n nfin=2
Nf6 fb ckdiv 0 0 nmos_lvt l=20n nfin=2
Nf7 fqb fy vdd vdd pmos_lvt l=20n nfin=2
Nf8 fqb ckdiv fc 0 nmos_lvt l=20n nfin=2
Nf9 fc fy 0 0 nmos_lvt l=20n nfin=2
Nf10 div fqb vdd vdd pmos_lvt l=20n nfin=3
Nf11 div fqb 0 0 nmos_lvt l=20n nfin=3
Nf12 fx vdd vdd vdd pmos_lvt l=20n nfin=1
Nf13 fqb vdd vdd vdd pmos_lvt l=20n nfin=1
ctap tap 0 {cwire}
cckdiv ckdiv 0 {cwire}
cck_load ck_load 0 {cwire}
cfa fa 0 {cwire}
cfx fx 0 {cwire}
cfy fy 0 {cwire}
cfb fb 0 {cwire}
cfqb fqb 0 {cwire}
cfc fc 0 {cwire}
cdiv div 0 {cwire}

* sampler under test; DIV and EARLY loaded by the logic's inputs
xsampler vdd 0 clock div early sl_sampler
xdiv_load 0 vddb div div_load INVx2_ASAP7_75t_R
xearly_load 0 vddb early early_load INVx2_ASAP7_75t_R

.tran 0.5p {tstop} 0 0.5p
.control
run
wrdata sampler.txt v(xsampler.strobe) v(div) v(early)
let t_end = time[length(time)-1]
print t_end
echo sealock_deck_done
.endc
.end
