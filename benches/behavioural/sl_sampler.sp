* sampler stand-in
.subckt sl_sampler VDD VSS CLK D Q clock_delay=30p
* D sampled on the delayed clock, held until the next edge
Ain [CLK D] [clk_d d_d] to_digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13
Adelay clk_d clkdel_d delay_clock
.model delay_clock d_buffer rise_delay={clock_delay} fall_delay={clock_delay}
Aflop d_d clkdel_d null null q_d q_bar flop
.model flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
Aout [q_d] [q_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
* sampling instant made visible with a sharp edge
Aclock [clkdel_d] [strobe] to_analog_sharp
.model to_analog_sharp dac_bridge out_low=0 out_high=0.7 t_rise=1p t_fall=1p
Rq q_a Q 500
.ends sl_sampler
