* meaphase oscillator stepped from one code to another while running
.include ../../cells/ccdu.sp
.include ../../cells/core.sp
.include ../../cells/iout.sp
.include ../../cells/bias.sp
.include ../../cells/dac5.sp
.include ../../cells/rect.sp
.include ../../cells/ota5t.sp
.include ../../cells/meaphase_open.sp
.include ../../cells/meaphase.sp
* klu: the sparse solver takes a third off the run time and carries the cold corner through the start-up
.option method=gear reltol=1e-4 klu

* 100 cycles at the first code, then the step, then 120 cycles at the second, at 100 steps a cycle of the faster
.param codea = 16
.param codeb = 15
.param fa = {45e3 * pow(codea, 0.8)}
.param fb = {45e3 * pow(codeb, 0.8)}
.param tat = {2u + 100 / fa}
.param tstep = {1 / (100 * max(fa, fb))}
.param tstop = {tat + 120 / fb}
.csparam tstep = {tstep}
.csparam tstop = {tstop}

* the run starts from the operating point with en low, as a chip that was powered up disabled
vsup vdd 0 {vdd}
vhalf half 0 {vdd / 2}

* reference current and digital inputs through real source impedances
iiref 0 iref 10u
rsrc iref 0 10meg
ven enx 0 pulse(0 {vdd} 2u 10n 10n 1 2)
ren enx en 1k
vc4 c4x 0 pwl(0 {vdd * (floor(codea / 16) - 2 * floor(codea / 32))} {tat} {vdd * (floor(codea / 16) - 2 * floor(codea / 32))} {tat + 10n} {vdd * (floor(codeb / 16) - 2 * floor(codeb / 32))})
vc3 c3x 0 pwl(0 {vdd * (floor(codea / 8) - 2 * floor(codea / 16))} {tat} {vdd * (floor(codea / 8) - 2 * floor(codea / 16))} {tat + 10n} {vdd * (floor(codeb / 8) - 2 * floor(codeb / 16))})
vc2 c2x 0 pwl(0 {vdd * (floor(codea / 4) - 2 * floor(codea / 8))} {tat} {vdd * (floor(codea / 4) - 2 * floor(codea / 8))} {tat + 10n} {vdd * (floor(codeb / 4) - 2 * floor(codeb / 8))})
vc1 c1x 0 pwl(0 {vdd * (floor(codea / 2) - 2 * floor(codea / 4))} {tat} {vdd * (floor(codea / 2) - 2 * floor(codea / 4))} {tat + 10n} {vdd * (floor(codeb / 2) - 2 * floor(codeb / 4))})
vc0 c0x 0 pwl(0 {vdd * (codea - 2 * floor(codea / 2))} {tat} {vdd * (codea - 2 * floor(codea / 2))} {tat + 10n} {vdd * (codeb - 2 * floor(codeb / 2))})
rc4 c4x code4 1k
rc3 c3x code3 1k
rc2 c2x code2 1k
rc1 c1x code1 1k
rc0 c0x code0 1k

* marks the step for the measurement, which takes it as its enable edge
vmark mark 0 pwl(0 0 {tat} 0 {tat + 10n} 1)

xdut vdd 0 iref en code4 code3 code2 code1 code0 io1p io1n io2p io2n meaphase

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

.control
save i(vmio1p) i(vmio1n) i(vmio2p) i(vmio2n) i(vsup) v(mark)
tran $&tstep $&tstop 0 $&tstep
write osc.raw i(vmio1p) i(vmio1n) i(vmio2p) i(vmio2n) i(vsup) v(mark)
.endc
.end
