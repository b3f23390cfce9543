* ring stand-in
.subckt sl_ring VDD VSS VCP VCN PAUSE RST NINJ CKDIV CKBUF f0=4e9 i0=65.5u g=0.93 kpull=1.5e10 rdrive=3k
* starve current sensed by a copy of the starve device
Nsense sense VCN VSS VSS nmos_lvt l=20n nfin=32
Vsense VDD sense 0

* rate in cycles per second: free-running, plus the pull of whatever drives NINJ against the ring
Brate rate VSS V = (V(RST,VSS) > V(VDD,VSS)/2 || V(PAUSE,VSS) > V(VDD,VSS)/2) ? 0 :
+ 1e-9 * (f0 * pow(max(i(Vsense), 1e-9) / i0, g) + kpull * (V(drive) - V(NINJ,VSS)))

* quadrature oscillator on 1 nF, amplitude held at 1, kicked once at the start
Bx VSS x I = 1e-9 * (-6.283185307e9 * V(rate) * V(y) + 1e9 * (1 - V(x)*V(x) - V(y)*V(y)) * V(x))
By VSS y I = 1e-9 * (6.283185307e9 * V(rate) * V(x) + 1e9 * (1 - V(x)*V(x) - V(y)*V(y)) * V(y))
Cx x VSS 1n
Cy y VSS 1n
* DC path for the operating point, a time constant of seconds
Rx x VSS 1g
Ry y VSS 1g
Ikick VSS x PULSE(0 100 0 1p 1p 8p 1)

* node n3 falls at phase 0.5, n2 rises a tenth of a cycle earlier, CKBUF from phase 0.2
Bdrive drive VSS V = V(VDD,VSS) * 0.5 * (1 + tanh(8 * V(y) / sqrt(V(x)*V(x) + V(y)*V(y) + 1e-6)))
Rdrive drive NINJ {rdrive}
Bckdiv ckdiv_s VSS V = V(VDD,VSS) * 0.5 * (1 + tanh(8 * (V(y)*cos(2.513274) - V(x)*sin(2.513274))
+ / sqrt(V(x)*V(x) + V(y)*V(y) + 1e-6)))
Rckdiv ckdiv_s CKDIV 300
Bckbuf ckbuf_s VSS V = V(VDD,VSS) * 0.5 * (1 + tanh(8 * (V(y)*cos(1.256637) - V(x)*sin(1.256637))
+ / sqrt(V(x)*V(x) + V(y)*V(y) + 1e-6)))
Rckbuf ckbuf_s CKBUF 300
.ends sl_ring
