* threshold shift of one fin under delvtrand
.include corner.sp
.option method=trap

* one-fin lvt pair of each type, one device of each pair offset by 50 mV
vgate gate 0 0
vdrain_n drain_n 0 0.05
vdrain_n_offset drain_n_offset 0 0.05
vdrain_p drain_p 0 -0.05
vdrain_p_offset drain_p_offset 0 -0.05
Nn drain_n gate 0 0 nmos_lvt l=20n nfin=1
Nn_offset drain_n_offset gate 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.05
Np drain_p gate 0 0 pmos_lvt l=20n nfin=1
Np_offset drain_p_offset gate 0 0 pmos_lvt l=20n nfin=1 delvtrand=0.05

.control
dc vgate -0.7 0.7 0.5m

* threshold at a constant 100 nA per fin, at 50 mV drain-source
let vt_n = 1
let vt_n_offset = 1
let vt_p = -1
let vt_p_offset = -1
meas dc vt_n when i(vdrain_n)=-100n
meas dc vt_n_offset when i(vdrain_n_offset)=-100n
meas dc vt_p when i(vdrain_p)=100n
meas dc vt_p_offset when i(vdrain_p_offset)=100n
let shift_n_mv = (vt_n_offset - vt_n) * 1000
let shift_p_mv = (vt_p_offset - vt_p) * 1000
let vt_n_mv = vt_n * 1000
let vt_p_mv = vt_p * 1000
echo "vt_n_mv = $&vt_n_mv"
echo "vt_p_mv = $&vt_p_mv"
echo "shift_n_mv = $&shift_n_mv"
echo "shift_p_mv = $&shift_p_mv"
echo "delvtrand_mv = 50"
.endc
.end
