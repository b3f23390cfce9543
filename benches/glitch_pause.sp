sealock long pause bench: two rings with retain gates paused together, one held by RETAIN, one passing
* One leg of three: stimulus.sp holds the PWL inputs and the state handed on from the leg before.
.include corner.sp
.include cells.sp
.include params.sp
.include stimulus.sp
.option method=trap

Vdd vdd 0 {vdd}
Vcp vcp 0 {vcp}
Vcn vcn 0 {vcn}

* held lane: RETAIN high through the pause
Xringh vdd 0 vcp vcn pauseh rst ninjh ckdivh ckbufh sl_ring
Xretainh vdd 0 ckbufh retainh ckouth sl_retain
Cloadh ckouth 0 20f
Ninjnh ninjh 0 0 0 nmos_lvt l=20n nfin=4
Ninjph ninjh vdd vdd vdd pmos_lvt l=20n nfin=4
Ndivph divckh ckdivh vdd vdd pmos_lvt l=20n nfin=4
Ndivnh divckh ckdivh 0 0 nmos_lvt l=20n nfin=4
Rpauseh pausein pauseh 1k
Rretainh retainhin retainh 1k

* passing lane: RETAIN low through the pause
Xringe vdd 0 vcp vcn pausee rst ninje ckdive ckbufe sl_ring
Xretaine vdd 0 ckbufe retaine ckoute sl_retain
Cloade ckoute 0 20f
Ninjne ninje 0 0 0 nmos_lvt l=20n nfin=4
Ninjpe ninje vdd vdd vdd pmos_lvt l=20n nfin=4
Ndivpe divcke ckdive vdd vdd pmos_lvt l=20n nfin=4
Ndivne divcke ckdive 0 0 nmos_lvt l=20n nfin=4
Rpausee pausein pausee 1k
Rretaine retainein retaine 1k

Rrst rstin rst 1k

.control
tran $&tstep $&tstop $&tstart $&tmax
let tlast = time[length(time)-1]
echo "t_end = $&tlast"
wrdata pause.txt v(ckbufh) v(ckouth) v(retainh) v(ckbufe) v(ckoute) v(retaine) v(pauseh)
if handoff > 0
  set filetype=ascii
  write state.raw
end
echo "sealock_deck_done"
.endc
.end
