blk_trimdac: trim DAC transfer over all 256 codes
.include corner.sp
.include cells.sp

* supply
Vsupply VDD 0 {vdd}

* bias, enabled through 2 kohm
Renable VDD enable 2k
Xbias VDD 0 enable vbn sl_bias

* code bits, each through 2 kohm (one op a code: kit inverters stall the sweep)
Vcode code 0 0
Bcode0 code_bit0 0 V = v(VDD)*(floor(v(code)/1) - 2*floor(v(code)/2))
Bcode1 code_bit1 0 V = v(VDD)*(floor(v(code)/2) - 2*floor(v(code)/4))
Bcode2 code_bit2 0 V = v(VDD)*(floor(v(code)/4) - 2*floor(v(code)/8))
Bcode3 code_bit3 0 V = v(VDD)*(floor(v(code)/8) - 2*floor(v(code)/16))
Bcode4 code_bit4 0 V = v(VDD)*(floor(v(code)/16) - 2*floor(v(code)/32))
Bcode5 code_bit5 0 V = v(VDD)*(floor(v(code)/32) - 2*floor(v(code)/64))
Bcode6 code_bit6 0 V = v(VDD)*(floor(v(code)/64) - 2*floor(v(code)/128))
Bcode7 code_bit7 0 V = v(VDD)*(floor(v(code)/128) - 2*floor(v(code)/256))
Rbit0 code_bit0 t0 2k
Rbit1 code_bit1 t1 2k
Rbit2 code_bit2 t2 2k
Rbit3 code_bit3 t3 2k
Rbit4 code_bit4 t4 2k
Rbit5 code_bit5 t5 2k
Rbit6 code_bit6 t6 2k
Rbit7 code_bit7 t7 2k

* DAC into the frequency DAC's input diode
Vsense VDD diode_source 0
Ndiode itrim itrim diode_source VDD pmos_lvt l=20n nfin=16
Xdac VDD 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim sl_trimdac

* second DAC held at a fixed 0.40 V, for comparison and output resistance
Vfixed itrim_fixed 0 0.40
Xdac_fixed VDD 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim_fixed sl_trimdac

* KLU: the default solver stalls on this sweep
.option klu

.control
set noaskquit

* sweep every code, each point starting from the last
dc vcode 0 255 1
let current = i(vsense)
let current_fixed = -i(vfixed)
if length(current) lt 256
  echo "sweep stopped early"
  quit 1
end

* figures, diode load
let imin = current[0]
let ilsb = (current[255] - current[0])/255
let span = 100*(current[255] - current[0])/current[0]
let lsb_pct = 100*ilsb/imin
let steps = current[1,255] - current[0,254]
let dnl = maximum(abs(steps/ilsb - 1))
let step_min = minimum(steps)/ilsb
let ideal = v(code)*ilsb + imin
let inl = maximum(abs((current - ideal)/ilsb))
let imin_ua = imin*1e6
let ilsb_na = ilsb*1e9
let i127_ua = current[127]*1e6
let i128_ua = current[128]*1e6
let i255_ua = current[255]*1e6
let node0 = v(itrim)[0]
let node255 = v(itrim)[255]
echo "imin_ua = $&imin_ua"
echo "ilsb_na = $&ilsb_na"
echo "lsb_pct = $&lsb_pct"
echo "span_pct = $&span"
echo "dnl_max_lsb = $&dnl"
echo "inl_max_lsb = $&inl"
echo "step_min_lsb = $&step_min"
echo "itrim0_ua = $&imin_ua"
echo "itrim127_ua = $&i127_ua"
echo "itrim128_ua = $&i128_ua"
echo "itrim255_ua = $&i255_ua"
echo "vitrim0_v = $&node0"
echo "vitrim255_v = $&node255"

* figures, fixed 0.40 V
let ilsb_fixed = (current_fixed[255] - current_fixed[0])/255
let steps_fixed = current_fixed[1,255] - current_fixed[0,254]
let dnl_fixed = maximum(abs(steps_fixed/ilsb_fixed - 1))
let ideal_fixed = v(code)*ilsb_fixed + current_fixed[0]
let inl_fixed = maximum(abs((current_fixed - ideal_fixed)/ilsb_fixed))
let imin_fixed_ua = current_fixed[0]*1e6
let ilsb_fixed_na = ilsb_fixed*1e9
echo "imin_fixed_ua = $&imin_fixed_ua"
echo "ilsb_fixed_na = $&ilsb_fixed_na"
echo "dnl_max_fixed_lsb = $&dnl_fixed"
echo "inl_max_fixed_lsb = $&inl_fixed"

* output resistance at code 255, node moved from 0.30 to 0.45 V
alter vcode dc = 255
dc vfixed 0.30 0.45 0.075
let drift = 100*(i(vfixed)[0] - i(vfixed)[2])/(-i(vfixed)[1])
echo "drift_030_045_pct = $&drift"
.endc
.end
