* full-wave current rectifier of two quadrature taps into crect parallel rdet

.subckt rect vdd vss vy in1 in2 irect vdet

* loop bias, irect pulled out by the bias block
xmb    irect irect vdd vdd sg13_hv_pmos w=4u l=8u
xmbg1  gn1   irect vdd vdd sg13_hv_pmos w=4u l=8u
xmbg2  gn2   irect vdd vdd sg13_hv_pmos w=4u l=8u
xmbn   bn    irect vdd vdd sg13_hv_pmos w=4u l=8u
xmbd   bn    bn    vss vss sg13_hv_nmos w=2u l=8u
xmbp1  gp1   bn    vss vss sg13_hv_nmos w=2u l=8u
xmbp2  gp2   bn    vss vss sg13_hv_nmos w=2u l=8u

* input 1 translinear loop, sources of both pairs sit at vy, so they see the same body bias
xmn1a  gn1   gn1   vy    vss sg13_hv_nmos w=16u l=2u
xmp1a  gp1   gp1   vy    vdd sg13_hv_pmos w=48u l=2u
xmn1b  dn1   gn1   in1   vss sg13_hv_nmos w=8u l=2u   $ half the diode, idle 0.25 uA keeps the crossover error small
xmp1b  vdet  gp1   in1   vdd sg13_hv_pmos w=24u l=2u  $ positive half goes straight into the detector

* input 2, the same loop
xmn2a  gn2   gn2   vy    vss sg13_hv_nmos w=16u l=2u
xmp2a  gp2   gp2   vy    vdd sg13_hv_pmos w=48u l=2u
xmn2b  dn2   gn2   in2   vss sg13_hv_nmos w=8u l=2u
xmp2b  vdet  gp2   in2   vdd sg13_hv_pmos w=24u l=2u

* negative halves turned around into the detector
xmd1   dn1   dn1   vdd vdd sg13_hv_pmos w=24u l=4u  $ 96 um2 for the 0.5 % gain match of the two halves
xmo1   vdet  dn1   vdd vdd sg13_hv_pmos w=24u l=4u
xmd2   dn2   dn2   vdd vdd sg13_hv_pmos w=24u l=4u
xmo2   vdet  dn2   vdd vdd sg13_hv_pmos w=24u l=4u

* detector
xrdet  vdet  vss   vss rppd w=1u l=48u b=7  $ 100 kohm, the same device as rref in ota5t
xcrect vdet  vss   cap_cmim w=45u l=45u     $ 3 pf, 0.3 us with rdet

xw_gn1 gn1 vss cparasitic c=5f $ wire
xw_gn2 gn2 vss cparasitic c=5f $ wire
xw_gp1 gp1 vss cparasitic c=5f $ wire
xw_gp2 gp2 vss cparasitic c=5f $ wire
xw_bn  bn  vss cparasitic c=5f $ wire
xw_dn1 dn1 vss cparasitic c=5f $ wire
xw_dn2 dn2 vss cparasitic c=5f $ wire
xw_vdet vdet vss cparasitic c=10f $ wire

.ends rect
