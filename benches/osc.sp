* meaphase oscillator from the enable edge
.include ../cells/ccdu.sp
.include ../cells/core.sp
.include ../cells/iout.sp
.include ../cells/bias.sp
.include ../cells/dac5.sp
.include ../cells/rect.sp
.include ../cells/ota5t.sp
.include ../cells/meaphase_open.sp
.include ../cells/meaphase.sp
* klu: the sparse solver takes a third off the run time and carries the cold corner through the start-up
* rshunt: 1 tohm from every node to ground lets newton find the disabled operating point at every corner;
* without it the extracted core at cold fell back to ngspice's transient operating point, whose 20 us
* left vy at 0.80 v instead of 1.36 v, so the enable edge also released vy and the code-31 start kicked
* the oscillation to 122 % of its final amplitude; 1 tohm draws 1.6 pa at a pin, against 10 na of the row
.option method=gear reltol=1e-4 klu rshunt=1e12

* run length from the expected tuning law, 150 cycles at 50 steps a cycle
* 50 steps against 100 at typ, code 16 on the extracted core: frequency 373.6 against 374.6 khz, thd 0.716
* against 0.72 %, settling 14.06 against 14.1 cycles, amplitude mismatch and dc the same to 0.005, in 378 s
* against about 11 minutes
* only code 16 takes settling, and the amplitude, frequency and overshoot of an earlier ci run at codes
* 1, 4 and 8 were the same to 0.02 % after 120 cycles, so the other codes stop there; code 31 at cold
* settled in 24 cycles (by hand on this tree), well before its last 20
.param fguess = {45e3 * pow(code, 0.8)}
.param cycles = {code == 16 ? 150 : 120}
.param tstep = {1 / (50 * fguess)}
.param tstop = {2u + cycles / fguess}
.csparam tstep = {tstep}
.csparam tstop = {tstop}

* the run starts from the operating point with en low, as a chip that was powered up disabled
vsup vdd 0 {vdd}
vhalf half 0 {vdd / 2}

* reference current and digital inputs through real source impedances
iiref 0 iref 10u
rsrc iref 0 10meg
ven enx 0 pulse(0 {vdd} 2u 10n 10n 1 2)

* step guard: the edges of this unloaded pulse train are breakpoints every 12.5 ns through the bias
* start-up, because steps of 110 ns there stopped code 1 on a timestep failure at iref, at typ and fast;
* codes 16 and above step under 50 ns anyway and get a single pulse
.param ticks = {tstep > 50n ? 200 : 1}
vtick tick 0 pulse(0 1 2u 12n 12n 13n 50n {ticks})
rtick tick 0 1k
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
* pin currents while disabled, from the operating point that the transient starts from
* newton, gmin and source stepping only: a transient fallback is not a dc point, so osc_post refuses a
* run whose log shows one
optran 1 1 1 10n 20u 0
op
let disabled_io1p_na = i(vmio1p) * 1e9
let disabled_io1n_na = i(vmio1n) * 1e9
let disabled_io2p_na = i(vmio2p) * 1e9
let disabled_io2n_na = i(vmio2n) * 1e9
let disabled_idd_ua = -i(vsup) * 1e6
echo "disabled_io1p_na = $&disabled_io1p_na"
echo "disabled_io1n_na = $&disabled_io1n_na"
echo "disabled_io2p_na = $&disabled_io2p_na"
echo "disabled_io2n_na = $&disabled_io2n_na"
echo "disabled_idd_ua = $&disabled_idd_ua"
let disabled_worst_na = abs(disabled_io1p_na)
if abs(disabled_io1n_na) > disabled_worst_na
  let disabled_worst_na = abs(disabled_io1n_na)
end
if abs(disabled_io2p_na) > disabled_worst_na
  let disabled_worst_na = abs(disabled_io2p_na)
end
if abs(disabled_io2n_na) > disabled_worst_na
  let disabled_worst_na = abs(disabled_io2n_na)
end
echo "disabled_worst_na = $&disabled_worst_na"
save i(vmio1p) i(vmio1n) i(vmio2p) i(vmio2n) i(vsup) v(en)
tran $&tstep $&tstop 0 $&tstep
write osc.raw i(vmio1p) i(vmio1n) i(vmio2p) i(vmio2n) i(vsup) v(en)
.endc
.end
