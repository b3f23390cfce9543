* retain stand-in
.subckt sl_retain VDD VSS CKIN RETAIN CKOUT
* two flops on CKIN, a latch open while CKIN is low, the gate
Ain [CKIN RETAIN] [ck_d retain_d] to_digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13
Afirst retain_d ck_d null null first_d first_bar flop
Asecond first_d ck_d null null second_d second_bar flop
.model flop d_dff clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=5e-12 fall_delay=5e-12
Alatch second_d ~ck_d null null hold_d hold_bar latch
.model latch d_dlatch data_delay=2e-12 enable_delay=2e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=2e-12 fall_delay=2e-12
Agate [ck_d ~hold_d] out_d and2
.model and2 d_and rise_delay=5e-12 fall_delay=5e-12
Aout [out_d] [out_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=12p t_fall=12p
Rout out_a CKOUT 200
.ends sl_retain
