* open signal chain driven at pa at the oscillator's amplitude: harmonics at each section and pin
.include ../../cells/ccdu.sp
.include ../../cells/core.sp
.include ../../cells/iout.sp
.include ../../cells/bias.sp
.include ../../cells/dac5.sp
.option method=gear reltol=1e-4

* iba where the inverter gives k = 1 at the typical corner, as in chain_op, scaled where a variant moves it; drive at two x1 taps of 4 ua
.param ibascale = 1
.param iba = {ibascale * (3.39u * floor(code / 16) + 1.21u * (min(1, floor(code / 8)) - floor(code / 16)) + 0.519u * (min(1, floor(code / 4)) - min(1, floor(code / 8))) + 0.2105u * (1 - min(1, floor(code / 4))))}
.param idrive = {8u * (1 + min(1, floor(code / 4)) + 2 * min(1, floor(code / 8)) + 4 * floor(code / 16)) / 8}

vsup vdd 0 {vdd}
vhalf half 0 {vdd / 2}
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

xbias vdd 0 iref en code4 code3 code2 code1 code0 vy p1 p2 ena enb r16 r8 r4 r16b r8b r4b idac ibn1 ibn2 ibo1 ibo2 ibo3 ibo4 irect ibota iset imax outen outenb bias
xdac vdd 0 idac code0 code1 code2 code3 code4 ib1 ib2 enb dac5
xcore vdd 0 vy ib1 ib2 ibn1 ibn2 iba1 iba2 r16 r8 r4 r16b r8b r4b p1 p2 pf2 pa rc1 rc2 o1pc o1nc o2pc o2nc ena enb core
xio1p vdd 0 vy ibo1 o1p io1p r16 r8 r4 r16b r8b r4b ena enb iout
xio1n vdd 0 vy ibo2 o1n io1n r16 r8 r4 r16b r8b r4b ena enb iout
xio2p vdd 0 vy ibo3 o2p io2p r16 r8 r4 r16b r8b r4b ena enb iout
xio2n vdd 0 vy ibo4 o2n io2n r16 r8 r4 r16b r8b r4b ena enb iout

* tap pairs measured where they leave the core
vmo1p o1pc o1p 0
vmo1n o1nc o1n 0
vmo2p o2pc o2p 0
vmo2n o2nc o2n 0

iiba1 iba1 0 {iba}
iiba2 iba2 0 {iba}
riba1 iba1 vdd 10meg
riba2 iba2 vdd 10meg

* loop opened at pa, apf2 drives a replica of the inverter input
vmloop pf2 pr 0
xrep vdd 0 vy iba3 iba4 pr nr vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd ena enb ccdu
xrra pr nr 0 rppd w=1u l=108.5u
iiba3 iba3 0 {iba}
iiba4 iba4 0 {iba}
riba3 iba3 vdd 10meg
riba4 iba4 vdd 10meg
iloop 0 pa dc 0 ac 1 sin(0 {idrive} 400k)
.csparam idrive = {idrive}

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

.control
set num_threads=1
* newton alone misses the operating point at fast and cold, and the default fallback stops on a timestep failure
optran 1 1 1 10n 20u 0
ac dec 100 10k 2meg
let ph = ph(i(vmloop))
meas ac f0 when ph = 0 cross = 1
alter @iloop[sin] = [ 0 $&idrive $&f0 ]
let tstep = 1 / (256 * f0)
let tstop = 40 / f0
let f0_khz = f0 / 1e3
echo "f0_khz = $&f0_khz"
tran $&tstep $&tstop 0 $&tstep
write chain_thd.raw i(vmloop) i(vmo1p) i(vmo1n) i(vmo2p) i(vmo2n) i(vmio1p) i(vmio1n) i(vmio2p) i(vmio2n) i(vrc1) i(vrc2)
.endc
.end
