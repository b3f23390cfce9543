blk_bias: bias start-up from EN, VBN and trim DAC end currents
.include corner.sp
.include cells.sp
.include kit.sp

* supply, the bias on its own sense source; the last transient ramps it from 0 V
Vsupply VDD 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
Vbias_sense VDD bias_supply 0

* enable through a kit inverter: high for the op, rising at 10 ns in the transients
Venable_bar enable_bar 0 dc 0 pulse({vdd} 0 10n 15p 15p 1 2)
Xenable 0 VDD enable_bar enable INVx2_ASAP7_75t_R
Xbias bias_supply 0 enable vbn sl_bias

* trim code 0, then 255 from 450 ns
Vcode_bar code_bar 0 dc {vdd} pulse({vdd} 0 450n 15p 15p 1 2)
Xbit0 0 VDD code_bar t0 INVx2_ASAP7_75t_R
Xbit1 0 VDD code_bar t1 INVx2_ASAP7_75t_R
Xbit2 0 VDD code_bar t2 INVx2_ASAP7_75t_R
Xbit3 0 VDD code_bar t3 INVx2_ASAP7_75t_R
Xbit4 0 VDD code_bar t4 INVx2_ASAP7_75t_R
Xbit5 0 VDD code_bar t5 INVx2_ASAP7_75t_R
Xbit6 0 VDD code_bar t6 INVx2_ASAP7_75t_R
Xbit7 0 VDD code_bar t7 INVx2_ASAP7_75t_R

* DAC into the frequency DAC's input diode
Vsense VDD diode_source 0
Ndiode itrim itrim diode_source VDD pmos_lvt l=20n nfin=16
Xdac VDD 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim sl_trimdac

.option method=trap
.control
set noaskquit

* op with EN high, every node starting from 0 V
op
let vbn_op = v(vbn)
echo "vbn_op_v = $&vbn_op"

* EN rising from the off state
tran 0.1n 800n 0 0.2n
meas tran vbn_off find v(vbn) at=9n
meas tran supply_off find i(vbias_sense) at=9n
meas tran vbn_final find v(vbn) at=440n
meas tran supply_on find i(vbias_sense) at=440n
meas tran itrim_code0 find i(vsense) at=440n
meas tran itrim_code255 find i(vsense) at=790n
let outside = abs(v(vbn) - vbn_final) gt 0.01*vbn_final
let late = time*outside*(time lt 440e-9)
let settle_ns = (maximum(late) - 10e-9)*1e9
let i_off_na = supply_off*1e9
let i_bias_ua = supply_on*1e6
let itrim0_ua = itrim_code0*1e6
let itrim255_ua = itrim_code255*1e6
echo "vbn_off_v = $&vbn_off"
echo "i_off_na = $&i_off_na"
echo "vbn_v = $&vbn_final"
echo "settle_ns = $&settle_ns"
echo "i_bias_ua = $&i_bias_ua"
echo "itrim0_ua = $&itrim0_ua"
echo "itrim255_ua = $&itrim255_ua"
set final = "$&vbn_final"

* supply up in 1 ns from every node at 0 V, then EN rising
let supply = @vsupply[dc]
alter @vsupply[pulse] = [ 0 $&supply 0 1n 1n 1 2 ]
tran 0.1n 400n 0 0.2n
let outside = abs(v(vbn) - $final) gt 0.01*$final
let late = time*outside
let settle_zero_ns = (maximum(late) - 10e-9)*1e9
meas tran vbn_zero find v(vbn) at=390n
echo "vbn_zero_start_v = $&vbn_zero"
echo "settle_zero_start_ns = $&settle_zero_ns"
.endc
.end
