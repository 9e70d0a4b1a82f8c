* meaphase open signal chain, ac at the inverter input
.include ../cells/ccdu.sp
.include ../cells/core.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/dac5.sp
.include ../cells/rect.sp
.include ../cells/ota5t.sp
.include ../cells/meaphase_open.sp
.option method=gear reltol=1e-4

* iba a range, the inverter bias of this bench since its first build; the post script prints the open loop's
* gain at the crossing (loop_gain), which is one at the oscillator's own point
.param iba = {(2.4u * floor(code / 16) + 0.92u * (min(1, floor(code / 8)) - floor(code / 16)) + 0.42u * (min(1, floor(code / 4)) - min(1, floor(code / 8))) + 0.18u * (1 - min(1, floor(code / 4))))}

vsup vdd 0 {vdd}
vhalf half 0 {vdd / 2}
* reference current and digital inputs through real source impedances, as in the osc run
iiref 0 iref 10u
rsrc iref 0 10meg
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

* the product with its signal loop opened between pf2 and pa and its amplitude loop open
* the ota's outputs sink from vdd, so the inverter takes its bias from the bench alone
xdut vdd 0 iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n pf2 pa vdd vdd iba1 iba2 meaphase_open

* iba from the bench, in place of the amplitude loop
iiba1 iba1 0 {iba}
iiba2 iba2 0 {iba}
riba1 iba1 vdd 10meg
riba2 iba2 vdd 10meg

* loop opened at pa: apf2 drives a replica of the inverter input, the bench drives pa
vmloop pf2 pr 0
xrep vdd 0 xdut.vy iba3 iba4 pr nr vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd xdut.ena xdut.enb ccdu
xrra pr nr 0 rppd w=1u l=108.5u
iiba3 iba3 0 {iba}
iiba4 iba4 0 {iba}
riba3 iba3 vdd 10meg
riba4 iba4 vdd 10meg
iloop 0 pa dc 0 ac 1

* loads as in the oscillator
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

.csparam code = {code}
.include nodesets/chain_ac.inc
.control
* newton from the nominal operating point at the same code, which make nodesets stores; from zero newton misses
* the enabled state, and with iref's return to vss as in the osc run the transient from rest stops at iref
if nodesets = 0
  echo "chain_ac: no newton starting point is stored for code $&code, so this code has no figure"
  quit 1
end
optran 1 0 0 10n 10n 0
ac dec 100 10k 2meg
write chain_ac.raw i(vmloop) i(vmio1p) i(vmio2p) i(vmio1n) i(vmio2n)
.endc
.end
