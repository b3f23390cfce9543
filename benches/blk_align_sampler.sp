* sampler balance, DIV against CLK, ramped within one run
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include clock.sp
.option method=trap

* supplies ramped from 0 V, so the latch starts from its precharge
vdd vdd 0 pwl(0 0 50p {vdd})
vbench vddb 0 pwl(0 0 50p {vdd})

* CLK as REFB: 15 ps edges through a 3-fin inverter, as sl_inj drives it
* clock.sp holds clock_source, one falling edge a decision; each decision
* moves it one ramp step against DIV.
Ncp clock clock_source vdd vdd pmos_lvt l=20n nfin=3
Ncn clock clock_source 0 0 nmos_lvt l=20n nfin=3
cclock clock 0 {cwire}
xarm_load 0 vddb clock arm_load INVx1_ASAP7_75t_R

* DIV as sl_div's output stage drives it, from a source like CLK's
* D rises once a period at tstart; CLK moves against it, so the balance is
* DIV against CLK with equal drivers and edges on both ports.
vdata_source data_source 0 pulse({vdd} 0 {tstart} 15p 15p {period/2-15p} {period})
Ndp div data_source vdd vdd pmos_lvt l=20n nfin=3
Ndn div data_source 0 0 nmos_lvt l=20n nfin=3
cdiv div 0 {cwire}

* sampler under test; DIV and EARLY loaded by the logic's inputs
xsampler vdd 0 clock div early sl_sampler
xdiv_load 0 vddb div div_load INVx2_ASAP7_75t_R
xearly_load 0 vddb early early_load INVx2_ASAP7_75t_R

.tran 0.5p {tstop} 0 0.5p
.control
run
wrdata sampler.txt v(clock) v(div) v(early)
let t_end = time[length(time)-1]
print t_end
echo sealock_deck_done
.endc
.end
