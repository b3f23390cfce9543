* sampler decision at one data offset
.include corner.sp
.include cells.sp
.include params.sp
.include kit.sp
.option method=trap

* CLK as REFB, a short first pulse clears Q, the second is sampled
vdd vdd 0 {vdd}
vclock_source clock_source 0 pwl(0 {vdd} 0.1n {vdd} 0.115n 0 0.6n 0 0.615n {vdd}
+ 1n {vdd} 1.015n 0 3n 0 3.015n {vdd})
xclock_driver 0 vdd clock_source clock INVx2_ASAP7_75t_R

* D as DIV, rising at the offset from the second clock edge
vdata_source data_source 0 pwl(0 {vdd} {1n+offset} {vdd} {1n+offset+15p} 0)
xdata_driver 0 vdd data_source data INVx2_ASAP7_75t_R

xsampler vdd 0 clock data q sl_sampler
xload 0 vdd q q_load INVx1_ASAP7_75t_R

.tran 0.25p 3.1n
.control
run
let m_clock = -1
let m_data = -1
let m_strobe = -1
let m_fall = -1
let m_split = -1
meas tran m_clock when v(clock)=0.35 rise=2
meas tran m_data when v(data)=0.35 rise=1
meas tran m_strobe when v(xsampler.strobe)=0.35 rise=2
meas tran m_fall when v(clock)=0.35 fall=2
let vsplit = abs(v(xsampler.out_p) - v(xsampler.out_n))
meas tran m_split when vsplit=0.35 rise=1 td=$&m_strobe
let q_level = -1
meas tran q_level find v(q) at=$&m_fall
let failed = 0
if m_clock < 0 | m_data < 0 | m_strobe < 0 | m_fall < 0 | m_split < 0 | q_level < 0
  let failed = 1
end
if time[length(time)-1] < 3.09e-9
  let failed = 1
end
let q = 0
if q_level > 0.35
  let q = 1
end
let data_clock_ps = (m_data - m_clock)*1e12
let replica_ps = (m_strobe - m_clock)*1e12
let decision_ps = (m_split - m_strobe)*1e12
echo "q = $&q"
echo "data_clock_ps = $&data_clock_ps"
echo "replica_ps = $&replica_ps"
echo "decision_ps = $&decision_ps"
echo "sampler_failed = $&failed"
.endc
.end
