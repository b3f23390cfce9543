* noise bench fixture: bias, trim DAC, band DAC, ring and injector at one code, the starve-line filter in
* Included by noise_isf.sp and noise_chain.sp. The divider and retain gate are left out because their
* dynamic nodes leave the cold operating point ill-posed; the ring's taps keep their inputs off the ring
* nodes, so their clock gates alone load CKDIV and CKBUF.

* supplies: the core's own, and the loads'
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}

* static codes through 1 kohm
.subckt noise_pin out level=0
Vsource source 0 {level}
Rsource source out 1k
.ends noise_pin
Xbias_en bias_en noise_pin level={vdd}
Xpause pause noise_pin level=0

* injector enabled and idle, REF held low, so its pulls stay off as between the pulses of a locked loop
* With EN low its inner nets have no path to a rail, and the operating point at ss_cold ends in NaN.
Xref ref noise_pin level=0
Xinj_en inj_en noise_pin level={vdd}

* starve-line filter in, as in a tracking loop
Xfilt filt noise_pin level={vdd}

* trim and band codes
Xt0 t0 noise_pin level={vdd*(floor(trim/1)-2*floor(trim/2))}
Xt1 t1 noise_pin level={vdd*(floor(trim/2)-2*floor(trim/4))}
Xt2 t2 noise_pin level={vdd*(floor(trim/4)-2*floor(trim/8))}
Xt3 t3 noise_pin level={vdd*(floor(trim/8)-2*floor(trim/16))}
Xt4 t4 noise_pin level={vdd*(floor(trim/16)-2*floor(trim/32))}
Xt5 t5 noise_pin level={vdd*(floor(trim/32)-2*floor(trim/64))}
Xt6 t6 noise_pin level={vdd*(floor(trim/64)-2*floor(trim/128))}
Xt7 t7 noise_pin level={vdd*(floor(trim/128)-2*floor(trim/256))}
Xf1 f1 noise_pin level={band >= 1 ? vdd : 0}
Xf2 f2 noise_pin level={band >= 2 ? vdd : 0}
Xf3 f3 noise_pin level={band >= 3 ? vdd : 0}
Xf4 f4 noise_pin level={band >= 4 ? vdd : 0}
Xf5 f5 noise_pin level={band >= 5 ? vdd : 0}
Xf6 f6 noise_pin level={band >= 6 ? vdd : 0}
Xf7 f7 noise_pin level={band >= 7 ? vdd : 0}
Xf8 f8 noise_pin level={band >= 8 ? vdd : 0}
Xf9 f9 noise_pin level={band >= 9 ? vdd : 0}
Xf10 f10 noise_pin level={band >= 10 ? vdd : 0}
Xf11 f11 noise_pin level={band >= 11 ? vdd : 0}
Xf12 f12 noise_pin level={band >= 12 ? vdd : 0}
Xf13 f13 noise_pin level={band >= 13 ? vdd : 0}
Xf14 f14 noise_pin level={band >= 14 ? vdd : 0}
Xf15 f15 noise_pin level={band >= 15 ? vdd : 0}

* ring reset, released after 200 ps
Vrst rstsrc 0 PWL(0 {vdd} 200p {vdd} 215p 0)
Rrst rstsrc rst 1k

* bias and tuning chain, ring, injector
Xbias vdd 0 bias_en vbn sl_bias
Xtrim vdd 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 itrim sl_trimdac
Xfsdac vdd 0 itrim f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 filt vcp vcn sl_fsdac
Xring vdd 0 vcp vcn pause rst ninj ckdiv ckbuf sl_ring
Xinj vdd 0 ref inj_en vcn ninj refb sl_inj

* CKDIV and CKBUF loads: the clock gates of the divider's first flop (two PMOS and two NMOS of 2 fins) and
* of the retain gate's flop and latch (three of each), paired as inverters so that no load net floats, each
* output with its wire load
Nd1 dl1 ckdiv vddl vddl pmos_lvt l=20n nfin=2
Nd2 dl1 ckdiv 0 0 nmos_lvt l=20n nfin=2
Nd3 dl2 ckdiv vddl vddl pmos_lvt l=20n nfin=2
Nd4 dl2 ckdiv 0 0 nmos_lvt l=20n nfin=2
Nr1 rl1 ckbuf vddl vddl pmos_lvt l=20n nfin=2
Nr2 rl1 ckbuf 0 0 nmos_lvt l=20n nfin=2
Nr3 rl2 ckbuf vddl vddl pmos_lvt l=20n nfin=2
Nr4 rl2 ckbuf 0 0 nmos_lvt l=20n nfin=2
Nr5 rl3 ckbuf vddl vddl pmos_lvt l=20n nfin=2
Nr6 rl3 ckbuf 0 0 nmos_lvt l=20n nfin=2
Cdl1 dl1 0 {cwire}
Cdl2 dl2 0 {cwire}
Crl1 rl1 0 {cwire}
Crl2 rl2 0 {cwire}
Crl3 rl3 0 {cwire}

* sampler's and divider's clock input on REFB
Xrefbload 0 vddl refb refbload_y INVx2_ASAP7_75t_R
Crefbload refbload_y 0 {cwire}
