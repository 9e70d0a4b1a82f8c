* meaphase with its signal loop and amplitude loop open

.subckt meaphase_open vdd vss iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n pf2 pa ota1 ota2 iba1 iba2

xbias vdd vss iref en code4 code3 code2 code1 code0 vy p1 p2 ena enb r16 r8 r4 r16b r8b r4b idac ibn1 ibn2 ibo1 ibo2 ibo3 ibo4 irect ibota iset imax outen outenb bias
xdac vdd vss idac code0 code1 code2 code3 code4 ib1 ib2 enb dac5
xcore vdd vss vy ib1 ib2 ibn1 ibn2 iba1 iba2 r16 r8 r4 r16b r8b r4b p1 p2 pf2 pa rc1 rc2 o1p o1n o2p o2n ena enb core

* amplitude loop
xrect vdd vss vy rc1 rc2 irect vdet ena enb rect
xota vdd vss vdet iset ibota imax ena enb r16 r8 r4b ota1 ota2 ota5t

* outputs, one buffer a pin on two core taps of the pin's own sign
xio1p vdd vss vy ibo1 o1p io1p r16 r8 r4 r16b r8b r4b outen outenb iout
xio1n vdd vss vy ibo2 o1n io1n r16 r8 r4 r16b r8b r4b outen outenb iout
xio2p vdd vss vy ibo3 o2p io2p r16 r8 r4 r16b r8b r4b outen outenb iout
xio2n vdd vss vy ibo4 o2n io2n r16 r8 r4 r16b r8b r4b outen outenb iout

* wire
xw1 vy   vss cparasitic c=100f
xw2 o1p  vss cparasitic c=50f
xw3 o1n  vss cparasitic c=50f
xw4 o2p  vss cparasitic c=50f
xw5 o2n  vss cparasitic c=50f
.ends meaphase_open
