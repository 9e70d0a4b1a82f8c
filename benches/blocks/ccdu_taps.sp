* all-pass section at the code-31 bias: gain and lag of its tap where the section turns 90 degrees
.include ../../cells/ccdu.sp
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
iib ib 0 9.69u
iibn ibn 0 2.5u
iinp 0 p dc 0 ac 2
iinn 0 n dc 0 ac 1
xc1 p 0 cap_cmim w=53.4u l=53.4u
xc2 p 0 cap_cmim w=53.4u l=53.4u
xc3 p 0 cap_cmim w=53.4u l=53.4u
xc4 p 0 cap_cmim w=53.4u l=53.4u
xc5 p 0 cap_cmim w=53.4u l=53.4u
xc6 p 0 cap_cmim w=53.4u l=53.4u
xc7 p 0 cap_cmim w=53.4u l=53.4u
xc8 p 0 cap_cmim w=53.4u l=53.4u
xd vdd 0 vy ib ibn p n t1 t1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 ccdu
vt1 t1 0 {0.455 * vdd}

.control
ac dec 200 100k 3meg
let phase = vp(vt1#branch) * 180 / pi
meas ac f90 when phase = 90
meas ac g90 find vm(vt1#branch) when phase = 90
let f90_khz = f90 / 1e3
echo "f90_khz = $&f90_khz"
echo "gain_at_f90 = $&g90"
.endc
.end
