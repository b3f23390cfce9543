sealock noise bench: noise of the bias and DAC chain as the ring's frequency noise
* The ring is held in reset, so the operating point is static; the chain's noise reaches the ring only
* through VCP and VCN, and comb = kn v(vcn) + kp v(vcp) is the fractional frequency change that it causes,
* with kn and kp (1/V) measured on the running ring by the kick run (params.sp).
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include fixture.sp

* frequency deviation, noiseless sums of the starve gates
Ekn comb_n 0 vcn 0 {kn}
Ekp comb comb_n vcp 0 {kp}
Vprobe probe 0 dc 0 ac 1
Rprobe probe 0 1k

.control
set filetype=ascii
noise v(comb) vprobe dec 10 1e5 1e11 1
setplot noise1
write chain.raw
echo sealock_deck_done
.endc
.end
