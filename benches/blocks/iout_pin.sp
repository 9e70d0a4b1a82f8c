* one pin from a ccdu's taps a and b: gain, phase and harmonics of the pin against the taps at the code's f90
.include ../../cells/ccdu.sp
.include ../../cells/iout.sp
.option method=gear reltol=1e-4

* range from the code, ccdu bias as in the core, iout bias from the bias cell
.param r16 = {floor(code / 16)}
.param r8 = {min(1, floor(code / 8))}
.param r4 = {min(1, floor(code / 4))}
.param scale = {(1 + r4 + 2 * r8 + 4 * r16) / 8}
.param gain = {2.5 / scale}

vsup vdd 0 {vdd}
vsupo vddo 0 {vdd}
vyr vy 0 {0.455 * vdd}
vena ena 0 {vdd}
venb enb 0 0
v16 l16 0 {vdd * r16}
v8 l8 0 {vdd * r8}
v4 l4 0 {vdd * r4}
v16b l16b 0 {vdd * (1 - r16)}
v8b l8b 0 {vdd * (1 - r8)}
v4b l4b 0 {vdd * (1 - r4)}

* ccdu section with 8 capacitor units on p, taps a and b summed into the pin's input
iib ib 0 {code * 0.3125u}
iibn ibn 0 {2.5u * scale}
iinp 0 p dc 0 ac 2 sin(0 0 100k)
iinn 0 n dc 0 ac 1 sin(0 0 100k)
xc1 p 0 cap_cmim w=53.4u l=53.4u
xc2 p 0 cap_cmim w=53.4u l=53.4u
xc3 p 0 cap_cmim w=53.4u l=53.4u
xc4 p 0 cap_cmim w=53.4u l=53.4u
xc5 p 0 cap_cmim w=53.4u l=53.4u
xc6 p 0 cap_cmim w=53.4u l=53.4u
xc7 p 0 cap_cmim w=53.4u l=53.4u
xc8 p 0 cap_cmim w=53.4u l=53.4u
xd vdd 0 vy ib ibn p n vdd 0 vdd 0 vdd 0 taps taps taps taps vdd 0 0 vdd 0 vdd 0 vdd ena enb ccdu
vmin taps in 0

* the pin, its own supply, into the pin load
iibo ibo 0 {2.5u * scale}
xo vddo 0 vy ibo in out l16 l8 l4 l16b l8b l4b ena enb iout
vmout out load 0
xrl load ret 0 rppd w=4u l=15.2u
xcl load ret cap_cmim w=81.6u l=81.6u
rret ret half 100
vhalf half 0 {vdd / 2}

.control
set num_threads=1
ac dec 200 10k 3meg
let phase = vp(vmin#branch) * 180 / pi
meas ac f90 when phase = 90
meas ac g90 find vm(vmin#branch) when phase = 90

* drive for 4 ua peak a tap in range 1, halving each range down
let drive = 8u * @iibo[dc] / 2.5u / g90
let drivep = 2 * drive
alter @iinp[sin] = [ 0 $&drivep $&f90 ]
alter @iinn[sin] = [ 0 $&drive $&f90 ]
let tstep = 1 / (256 * f90)
let tstop = 30 / f90
let f90_khz = f90 / 1e3
let range_gain = 2.5u * 2.5 / @iibo[dc]
echo "f90_khz = $&f90_khz"
echo "range_gain = $&range_gain"
tran $&tstep $&tstop 0 $&tstep
write iout_pin.raw i(vmin) i(vmout) i(vsupo)
.endc
.end
