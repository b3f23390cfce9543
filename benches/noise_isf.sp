sealock noise bench: free-running ring with charge kicks, for its impulse sensitivity
* fixture.sp holds the bias, DACs, ring and injector at the code of params.sp; kicks.sp holds the charge
* kicks into the ring nodes and the current steps into VCP and VCN that give the frequency's sensitivity.
.include corner.sp
.include kit.sp
.include cells.sp
.include params.sp
.include fixture.sp
.include kicks.sp
.options method=trap

.tran {tmax} {tstop} 0 {tmax}
.control
run
wrdata waves.txt v(xring.n1) v(xring.n2) v(ninj) v(xring.n4) v(xring.n5) v(vcn) v(vcp) i(vdd)
let t_end = time[length(time) - 1]
print t_end
echo sealock_deck_done
.endc
.end
