sealock glitch bench: ring, retain gate and buffer as PAUSE and RETAIN move
* stimulus.sp (written by the driver) holds the ring's bias, the pins' PWL inputs and any state handed on
* from a run before
.include corner.sp
.include cells.sp
.include params.sp
.include stimulus.sp
.option method=trap
* The operating point starts from gmin stepping (noopiter): a plain Newton start can leave every node at NaN
* at ss_cold when a latch in the gate holds at DC, and the steppings that follow then start from NaN
.option noopiter

Vdd vdd 0 {vdd}

* ring, and the retain gate on its CKBUF into 20 fF
Xring vdd 0 vcp vcn pause rst ninj ckdiv ckbuf sl_ring
Xretain vdd 0 ckbuf retain ckout sl_retain
Cload ckout 0 20f

* injector's pull devices on NINJ, held off
Ninjn ninj 0 0 0 nmos_lvt l=20n nfin=4
Ninjp ninj vdd vdd vdd pmos_lvt l=20n nfin=4

* divider's clock input on CKDIV, as the gate load of its first flop
Ndivp divck ckdiv vdd vdd pmos_lvt l=20n nfin=4
Ndivn divck ckdiv 0 0 nmos_lvt l=20n nfin=4

* RST, PAUSE and RETAIN from the controller's pins, 15 ps edges through 1 kohm as in the core
Rrst rstin rst 1k
Rpause pausein pause 1k
Rretain retainin retain 1k

.control
tran $&tstep $&tstop $&tstart $&tmax
let tlast = time[length(time)-1]
echo "t_end = $&tlast"
wrdata glitch.txt v(ckbuf) v(ckout) v(retain) v(pause) v(vcp) v(vcn) v(xretain.en)
if handoff > 0
  set filetype=ascii
  write state.raw
end
echo "sealock_deck_done"
.endc
.end
