* core open at pa at the code-31 bias: the frequency where the chain from pa to pf2 comes round to 360 degrees
.include ../../cells/ccdu.sp
.include ../../cells/core.sp
.option method=gear reltol=1e-4

* code-31 bias: ib from the dac at 31 units, ibn with all four range groups on, iba of range 4
vsup vdd 0 {vdd}
vhalf half 0 {vdd / 2}
vyr vyx 0 {0.455 * vdd}
ryr vyx vy 1k
iib1 ib1 0 9.69u
iib2 ib2 0 9.69u
iibn1 ibn1 0 2.5u
iibn2 ibn2 0 2.5u
iiba1 iba1 0 2.4u
iiba2 iba2 0 2.4u
rib1 ib1 vdd 10meg
rib2 ib2 vdd 10meg
ribn1 ibn1 vdd 10meg
ribn2 ibn2 vdd 10meg
riba1 iba1 vdd 10meg
riba2 iba2 vdd 10meg

* enabled, ra bypassed down to its first unit as at codes 16 to 31
rena vdd ena 1k
renb enb 0 1k
rr16 vdd r16 1k
rr8 vdd r8 1k
rr4 vdd r4 1k
rr16b r16b 0 1k
rr8b r8b 0 1k
rr4b r4b 0 1k

xcore vdd 0 vy ib1 ib2 ibn1 ibn2 iba1 iba2 r16 r8 r4 r16b r8b r4b p1 p2 pf2 pa rc1 rc2 o1p o1n o2p o2n ena enb core

* loop opened at pa: the bench drives pa and pf2 ends in a source at the level of the inverter input
iloop 0 pa dc 0 ac 1
vterm pf2 0 {0.455 * vdd}
vrc1 rc1 half 0
vrc2 rc2 half 0
vo1p o1p half 0
vo1n o1n half 0
vo2p o2p half 0
vo2n o2n half 0

.control
set num_threads=1
ac dec 200 50k 5meg
let loop = i(vterm)
* lag of the inverter and both sections: 180 degrees at low frequency, 360 where each section lags 90
let lag = 360 - cph(loop) * 180 / pi
meas ac f360 when lag = 360 cross=1
let f360_khz = f360 / 1e3
echo "f360_khz = $&f360_khz"
.endc
.end
