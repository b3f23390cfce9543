sealock ring, retain gate and output buffer at the 4 GHz code, free-running
* VCP and VCN hold the operating point of the seed's own chain at the code (buffer_mm_bias.sp). Supplies and biases
* ramp from zero with the ring in reset, so no operating point of the dynamic retain flops is solved.
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.options method=trap

* supplies: the cells' own, and the bench cells'
vdd vdd 0 pwl(0 0 50p {vdd})
vbench vddb 0 pwl(0 0 50p {vdd})

* starve bias of the chain at the code
vvcp vcp 0 pwl(0 0 50p {vcp})
vvcn vcn 0 pwl(0 0 50p {vcn})

* reset released at 100 ps, pause and retain low, each through 1 kohm
vrst rst_source 0 pwl(0 0 50p {vdd} 100p {vdd} 115p 0)
rrst rst_source rst 1k
rpause pause 0 1k
rretain retain 0 1k

xring vdd 0 vcp vcn pause rst ninj ckdiv ckbuf sl_ring
xretain vdd 0 ckbuf retain ckout sl_retain

* loads: the PHY's clock input, the injector's pull devices (off) on NINJ, a kit inverter for the divider's
* clock input
cload ckout 0 20f
ninj_pull_down ninj 0 0 0 nmos_slvt l=20n nfin=4
ninj_pull_up ninj vddb vddb vddb pmos_lvt l=20n nfin=4
xdivider_clock 0 vddb ckdiv ckdiv_load INVx2_ASAP7_75t_R

.tran 1p {tstop} 0 {tmax} uic
.control
run
wrdata buffer.txt v(ckout) v(ckbuf) v(ninj)
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
