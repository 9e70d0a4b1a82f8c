* full-wave current rectifier of two quadrature taps into crect parallel rdet

.subckt rect vdd vss vy in1 in2 irect vdet ena enb

* loop bias, irect pulled out by the bias block
xmb    irect irect vdd vdd sg13_hv_pmos w=4u l=8u   $ long, 0.5 ua copies within 1 %
xmbg1  gn1   irect vdd vdd sg13_hv_pmos w=4u l=8u   $ copy of xmb
xmbg2  gn2   irect vdd vdd sg13_hv_pmos w=4u l=8u   $ copy of xmb
xmbn   bn    irect vdd vdd sg13_hv_pmos w=4u l=8u   $ copy of xmb
xmbd   bn    bn    vss vss sg13_hv_nmos w=8u l=8u   $ low vdsat, gp1 sits near 0.2 v at ss, 3.0 v, -20 c
xmbp1  gp1   bn    vss vss sg13_hv_nmos w=8u l=8u   $ copy of xmbd
xmbp2  gp2   bn    vss vss sg13_hv_nmos w=8u l=8u   $ copy of xmbd

* input 1 translinear loop, the sources of both pairs sit at vy, so they see the same body bias
xmn1a  gn1   gn1   vy    vss sg13_hv_nmos w=16u l=2u  $ wide, gn1 stays 0.48 v under vdd at ss, 3.0 v, -20 c
xmp1a  gp1   gp1   vy    vy  sg13_hv_pmos w=48u l=2u  $ three times the nmos for the weaker pmos
xmn1b  dn1   gn1   in1   vss sg13_hv_nmos w=8u l=2u   $ half the diode, idle 0.25 ua keeps the crossover error small
xmp1b  vdet  gp1   in1   in1 sg13_hv_pmos w=24u l=2u  $ half the diode, the positive half goes straight into the detector

* input 2, the same loop
xmn2a  gn2   gn2   vy    vss sg13_hv_nmos w=16u l=2u  $ as xmn1a
xmp2a  gp2   gp2   vy    vy  sg13_hv_pmos w=48u l=2u  $ as xmp1a
xmn2b  dn2   gn2   in2   vss sg13_hv_nmos w=8u l=2u   $ as xmn1b
xmp2b  vdet  gp2   in2   in2 sg13_hv_pmos w=24u l=2u  $ as xmp1b

* negative halves turned around into the detector
* the mirror is kept small, because its lag behind the direct positive half puts an f0 ripple
* on vdet, and so on k, which comes out as second harmonic
xmd1   dn1   dn1   vdd vdd sg13_hv_pmos w=12u l=2u  $ 24 um2, 1.1 % f0 ripple against 4.2 % at 96 um2
xmo1   vdet  dn1   vdd vdd sg13_hv_pmos w=12u l=2u  $ copy of xmd1
xmd2   dn2   dn2   vdd vdd sg13_hv_pmos w=12u l=2u  $ as xmd1
xmo2   vdet  dn2   vdd vdd sg13_hv_pmos w=12u l=2u  $ copy of xmd2

* detector
xrdet  vdet  vss   vss rppd w=1u l=48u b=7  $ 100 kohm, the same device as rref in ota5t
xcrect vdet  vss   cap_cmim w=40u l=40u     $ 2.4 pf, 0.25 us with rdet

* parked while disabled, inputs at vy and every loop device off
xsin1  in1   enb   vy    vss sg13_hv_nmos w=1u l=0.5u
xsin2  in2   enb   vy    vss sg13_hv_nmos w=1u l=0.5u
xsgn1  gn1   enb   vss   vss sg13_hv_nmos w=1u l=0.5u
xsgn2  gn2   enb   vss   vss sg13_hv_nmos w=1u l=0.5u
xsbn   bn    enb   vss   vss sg13_hv_nmos w=1u l=0.5u
xsgp1  gp1   enb   vy    vss sg13_hv_nmos w=1u l=0.5u
xsgp2  gp2   enb   vy    vss sg13_hv_nmos w=1u l=0.5u
xsdn1  dn1   ena   vdd   vdd sg13_hv_pmos w=1u l=0.5u
xsdn2  dn2   ena   vdd   vdd sg13_hv_pmos w=1u l=0.5u

xw_gn1 gn1 vss cparasitic c=5f $ wire
xw_gn2 gn2 vss cparasitic c=5f $ wire
xw_gp1 gp1 vss cparasitic c=5f $ wire
xw_gp2 gp2 vss cparasitic c=5f $ wire
xw_bn  bn  vss cparasitic c=5f $ wire
xw_dn1 dn1 vss cparasitic c=5f $ wire
xw_dn2 dn2 vss cparasitic c=5f $ wire
xw_vdet vdet vss cparasitic c=10f $ wire

.ends rect
