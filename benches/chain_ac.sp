* meaphase open signal chain, ac at the inverter input
.include ../cells/ccdu.sp
.include ../cells/core.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/dac5.sp
.option method=gear reltol=1e-4

* iba where the inverter gives k = 1 at the typical corner in each range (inv_gain)
.param iba = {(2.4u * floor(code / 16) + 0.92u * (min(1, floor(code / 8)) - floor(code / 16)) + 0.42u * (min(1, floor(code / 4)) - min(1, floor(code / 8))) + 0.18u * (1 - min(1, floor(code / 4))))}

vsup vdd 0 {vdd}
vhalf half 0 {vdd / 2}
iiref 0 iref 10u
* the reference's output resistance, to vdd as for a pmos source
rsrc iref vdd 10meg
ven enx 0 {vdd}
ren enx en 1k
vc4 c4x 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc3 c3x 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc2 c2x 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1 c1x 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0 c0x 0 {vdd * (code - 2 * floor(code / 2))}
rc4 c4x code4 1k
rc3 c3x code3 1k
rc2 c2x code2 1k
rc1 c1x code1 1k
rc0 c0x code0 1k

xbias vdd 0 iref en code4 code3 code2 code1 code0 vy p1 p2 ena enb r16 r8 r4 r16b r8b r4b idac ibn1 ibn2 ibo1 ibo2 irect ibota iset imax outen outenb bias
xdac vdd 0 idac code0 code1 code2 code3 code4 ib1 ib2 enb dac5
xcore vdd 0 vy ib1 ib2 ibn1 ibn2 iba1 iba2 r16 r8 r4 r16b r8b r4b p1 p2 pf2 pa rc1 rc2 o1 o2p o2n ena enb core
xio1 vdd 0 vy ibo1 o1 nio1 io1p io1n r16 r8 r4 r16b r8b r4b ena enb iout
xio2 vdd 0 vy ibo2 o2p o2n io2n io2p r16 r8 r4 r16b r8b r4b ena enb iout

* iba from the bench, in place of the amplitude loop
iiba1 iba1 0 {iba}
iiba2 iba2 0 {iba}
riba1 iba1 vdd 10meg
riba2 iba2 vdd 10meg

* loop opened at pa: apf2 drives a replica of the inverter input, the bench drives pa
vmloop pf2 pr 0
xrep vdd 0 vy iba3 iba4 pr nr vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 ena enb ccdu
xrra pr nr 0 rppd w=1u l=108.5u
iiba3 iba3 0 {iba}
iiba4 iba4 0 {iba}
riba3 iba3 vdd 10meg
riba4 iba4 vdd 10meg
iloop 0 pa dc 0 ac 1

* rectifier inputs held at vy's level, loads as in the oscillator
vrc1 rc1 half 0
vrc2 rc2 half 0
vmio1p io1p l1p 0
vmio1n io1n l1n 0
vmio2p io2p l2p 0
vmio2n io2n l2n 0
xrl1p l1p r1p 0 rppd w=4u l=15.2u
xrl1n l1n r1n 0 rppd w=4u l=15.2u
xrl2p l2p r2p 0 rppd w=4u l=15.2u
xrl2n l2n r2n 0 rppd w=4u l=15.2u
xcl1p l1p r1p cap_cmim w=81.6u l=81.6u
xcl1n l1n r1n cap_cmim w=81.6u l=81.6u
xcl2p l2p r2p cap_cmim w=81.6u l=81.6u
xcl2n l2n r2n cap_cmim w=81.6u l=81.6u
rr1p r1p half 100
rr1n r1n half 100
rr2p r2p half 100
rr2n r2n half 100

.include nodesets/chain_ac.inc
.control
* newton starts from the nominal operating point at the same code, where the nodesets hold one, since
* from zero it misses the enabled state; elsewhere the point comes from a 60 us transient from rest,
* which holds every source at its value at time 0 (doc/notes/core.md)
if nodesets = 1
  optran 1 0 0 20n 60u 0
else
  optran 0 0 0 20n 60u 0
end
ac dec 100 10k 2meg
write chain_ac.raw i(vmloop) i(vmio1p) i(vmio2p) i(vmio1n) i(vmio2n) i(vrc1) i(vrc2)
.endc
.end
