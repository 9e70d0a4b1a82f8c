* meaphase closed signal chain at its dc operating point
.include ../cells/ccdu.sp
.include ../cells/core.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/dac5.sp
.include ../cells/rect.sp
.include ../cells/ota5t.sp
.include ../cells/meaphase_open.sp
.option method=gear reltol=1e-4

* iba where the inverter gives k = 1 at the typical corner in each range (inv_gain)
.param iba = {3.39u * floor(code / 16) + 1.21u * (min(1, floor(code / 8)) - floor(code / 16)) + 0.519u * (min(1, floor(code / 4)) - min(1, floor(code / 8))) + 0.2105u * (1 - min(1, floor(code / 4)))}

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

* the product with its signal loop closed and its amplitude loop open
* the ota's outputs sink from vdd, so the inverter takes its bias from the bench alone
xdut vdd 0 iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n pf2 pa vdd vdd iba1 iba2 meaphase_open
vmloop pf2 pa 0

* inverter bias in place of the amplitude loop, iba2 a copy of iba1
iiba1 iba1s 0 dc {iba}
vmiba iba1 iba1s 0
fiba2 iba2 0 vmiba 1
riba1 iba1 vdd 10meg
riba2 iba2 vdd 10meg

* loads, 1 kohm parallel 10 pf returned to vdd/2 through 100 ohm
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
.csparam ibaset = {iba}
.csparam ibastart = {iba / 2}
.csparam ibastep = {iba / 20}
* ra by range
.csparam raset = {28e3 * floor(code / 16) + 56e3 * (min(1, floor(code / 8)) - floor(code / 16)) + 112e3 * (min(1, floor(code / 4)) - min(1, floor(code / 8))) + 320e3 * (1 - min(1, floor(code / 4)))}
.include nodesets/chain_op.inc
.control
* the closed chain at half its inverter bias by newton from the stored point of this code, then the bias
* stepped to its full value, each step by newton from the one before; at full bias from rest the chain fell
* into a second dc state at codes 3 and 7 (doc/notes/open_items.md)
if nodesets = 0
* range 4 has no stored point: newton does not converge there even from the point of a transient from rest,
* and at full bias the closed chain oscillates, so no transient gives its dc (doc/notes/open_items.md)
  echo "chain_op: no newton starting point is stored for code $&code, so this code has no dc figure"
  quit 1
end
optran 1 0 0 10n 10n 0
dc iiba1 $&ibastart $&ibaset $&ibastep
let last = length(i(vmiba)) - 1
let iba_ua = i(vmiba)[last] * 1e6
let inv_bias_ua = (i(vmiba)[last] - (v(vdd)[last] - v(iba1)[last]) / 10e6) * 1e6
if abs(iba_ua - ibaset * 1e6) > 1e-6
  echo "chain_op: the sweep of the inverter bias stopped at $&iba_ua ua"
  quit 1
end
let dc_io1p_ua = i(vmio1p)[last] * 1e6
let dc_io1n_ua = i(vmio1n)[last] * 1e6
let dc_io2p_ua = i(vmio2p)[last] * 1e6
let dc_io2n_ua = i(vmio2n)[last] * 1e6
let dc_inv_in_na = i(vmloop)[last] * 1e9
let dc_ra_na = (v(pa)[last] - v(xdut.xcore.na)[last]) / raset * 1e9
let vy_v = v(xdut.vy)[last]
echo "dc_io1p_ua = $&dc_io1p_ua"
echo "dc_io1n_ua = $&dc_io1n_ua"
echo "dc_io2p_ua = $&dc_io2p_ua"
echo "dc_io2n_ua = $&dc_io2n_ua"
echo "dc_inv_in_na = $&dc_inv_in_na"
echo "dc_ra_na = $&dc_ra_na"
echo "iba_ua = $&iba_ua"
echo "inv_bias_ua = $&inv_bias_ua"
echo "vy_v = $&vy_v"
.endc
.end
