* ring, injector, divider and sampler for the alignment: free edges, path delays, injections
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include ref.sp
.option method=trap
* The operating point starts from gmin stepping (noopiter), as in the glitch deck: with 0.30 fF wire loads at
* ff_cold, N = 18's path deck's plain Newton start left gmin and source stepping to fail (singular matrix at the
* band DAC's gates g9 and g12)
.option noopiter
* A 1 Tohm shunt on every node: at ss_cold the N = 10 tune run at 54.633 uA found no operating point (gmin and source
* stepping and the transient op all failed, singular at the band DAC's gates g5 and g6, held only through pass gates
* that carry no current), where 54.631 uA had solved; with the shunt it solves, and its 1 pS is nothing beside the
* pass gates' 124 uS or more
.option rshunt=1e12

* supplies; the ring and divider held in reset until 0.4 ns
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
itrim itrim 0 {itrim}
vrst rst_source 0 pwl(0 {vdd} 0.4n {vdd} 0.415n 0)
rrst rst_source rst 2k
vpause pause_source 0 0
rpause pause_source pause 2k

* band code 10; an ideal trim current sets the frequency, because only VCN
* and VCP reach the ring and the injector, and any band and code that give
* the ring its current give the same VCN
xdac vdd 0 itrim vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 vcp vcn sl_fsdac
xring vdd 0 vcp vcn pause rst ninj ckdiv ckbuf sl_ring

* REF through two kit inverters, as the loop bench drives it
xref_a 0 vddb ref_source ref_a INVx2_ASAP7_75t_R
xref_b 0 vddb ref_a ref INVx2_ASAP7_75t_R
ven en 0 {vdd}
xinj vdd 0 ref en vcn ninj refb sl_inj

* the divider as in sl_core, or its loads; the sampler on REFB
.if (with_divider == 1)
vnsel0 nsel0 0 {nbit0*vdd}
vnsel1 nsel1 0 {nbit1*vdd}
vnsel2 nsel2 0 {nbit2*vdd}
vnsel3 nsel3 0 {nbit3*vdd}
vnsel4 nsel4 0 {nbit4*vdd}
xdiv vdd 0 ckdiv rst 0 refb nsel0 nsel1 nsel2 nsel3 nsel4 div sl_div
xdiv_load 0 vddb div div_load INVx2_ASAP7_75t_R
.else
* REFB: the divider's arm flop; CKDIV: the divider's clock inverter and output flop
vdiv div 0 0
Nrl1 refb_load refb vdd vdd pmos_lvt l=20n nfin=2
Nrl2 refb_load refb 0 0 nmos_lvt l=20n nfin=2
Nkl1 ck_load ckdiv vdd vdd pmos_lvt l=20n nfin=10
Nkl2 ck_load ckdiv 0 0 nmos_lvt l=20n nfin=11
crefb_load refb_load 0 {cwire}
cck_load ck_load 0 {cwire}
.endif
xsampler vdd 0 refb div early sl_sampler
xearly_load 0 vddb early early_load INVx2_ASAP7_75t_R

* CKBUF: the retain gate's clock
Nbl1 ckbuf_load ckbuf vdd vdd pmos_lvt l=20n nfin=6
Nbl2 ckbuf_load ckbuf 0 0 nmos_lvt l=20n nfin=6
cckbuf_load ckbuf_load 0 {cwire}

.tran {tmax} {tstop} 0 {tmax}
.control
run
wrdata ring.txt v(ninj) v(xring.n2) v(ref) v(refb) v(xinj.replica) v(div) v(xinj.ninj_copy) v(xinj.clock) v(ckdiv)
let t_end = time[length(time)-1]
print t_end
echo sealock_deck_done
.endc
.end
