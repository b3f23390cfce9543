sealock noise bench: the ring's device noise at bias points of its cycle
* The five ring nodes and the starve gates are held by noiseless sources at their values at each point of
* one free-running cycle (points.sp, from the kick run's clean cycle), and .noise gives the current noise
* that every device drives into the held nodes. The chain's own noise is left out here (noise_chain.sp).
.include corner.sp
.include cells.sp
.include points.sp

* held nodes: the ring's five, and the starve gates
Vn1 xring.n1 0 0
Vn2 xring.n2 0 0
Vn3 ninj 0 0
Vn4 xring.n4 0 0
Vn5 xring.n5 0 0
Vcp vcp 0 0
Vcn vcn 0 0

* the held nodes' currents summed as a voltage, the output of .noise
* Every device's channel reaches one held node only, so its share of the sum is its noise into that node.
Hi1 i1 0 Vn1 1
Hi2 i2 i1 Vn2 1
Hi3 i3 i2 Vn3 1
Hi4 i4 i3 Vn4 1
Hi5 isum i4 Vn5 1

* supplies and static inputs, injector enabled and idle
Vdd vdd 0 {vdd}
Vref ref 0 0
Vinj_en inj_en 0 {vdd}
Vpause pause 0 0
Vrst rst 0 0
Vprobe probe 0 dc 0 ac 1
Rprobe probe 0 1k

Xring vdd 0 vcp vcn pause rst ninj ckdiv ckbuf sl_ring
Xinj vdd 0 ref inj_en vcn ninj refb sl_inj

.control
set filetype=ascii
let npoints = length(point_n1)
let k = 0
while k < npoints
  let value = point_n1[k]
  alter vn1 dc = $&value
  let value = point_n2[k]
  alter vn2 dc = $&value
  let value = point_n3[k]
  alter vn3 dc = $&value
  let value = point_n4[k]
  alter vn4 dc = $&value
  let value = point_n5[k]
  alter vn5 dc = $&value
  let value = point_vcp[k]
  alter vcp dc = $&value
  let value = point_vcn[k]
  alter vcn dc = $&value

  * noise into the held nodes at 1, 10 and 100 MHz, every device's share
  noise v(isum) vprobe dec 1 1e6 1e8 1
  setplot noise1
  write point{$&k}.raw
  destroy all
  let k = k + 1
end
echo "points_done = $&k"
echo sealock_deck_done
.endc
.end
