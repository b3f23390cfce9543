* injector stand-in
.subckt sl_inj VDD VSS REF EN VCN NINJ REFB refb_delay=10p inj_delay=45p window=40p rinj=1.5k
* REF into the digital domain
Aref [REF] [ref_d] to_digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13

* REFB, the injection edge and the window around it
Arefb ref_d refb_d buffer_refb
.model buffer_refb d_buffer rise_delay={refb_delay} fall_delay={refb_delay}
Aedge ref_d edge_d buffer_edge
.model buffer_edge d_buffer rise_delay={refb_delay+inj_delay} fall_delay={refb_delay+inj_delay}
Aopen ref_d open_d buffer_open
.model buffer_open d_buffer rise_delay={refb_delay+inj_delay-window/2} fall_delay={refb_delay+inj_delay-window/2}
Aclose ref_d close_d buffer_close
.model buffer_close d_buffer rise_delay={refb_delay+inj_delay+window/2} fall_delay={refb_delay+inj_delay+window/2}
Awindow [open_d ~close_d] window_d and2
.model and2 d_and rise_delay=1e-13 fall_delay=1e-13
Aout [refb_d edge_d window_d] [refb_a instant window_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p

* the replica stage's falling edge marks the instant, as in sl_inj
Breplica replica VSS V = V(VDD,VSS) - V(instant)

* REFB through 500 ohm
Rrefb refb_a REFB 500

* NINJ pulled high before the edge and low after it, as a switched conductance
Bpull NINJ VSS I = (V(EN,VSS) > V(VDD,VSS)/2) * V(window_a) / 0.7
+ * (V(NINJ,VSS) - (V(instant) > 0.35 ? 0 : V(VDD,VSS))) / rinj
.ends sl_inj
