* all-pass section with the core's eight capacitor units, tap response at the codes 4, 16 and 31 bias
.param ibias = 5u
.param ibnset = 2.5u
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
iib ib 0 {ibias}
iibn ibn 0 {ibnset}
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
xd vdd 0 vy ib ibn p n t1 t1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 ccdu
vt1 t1 0 {0.455 * vdd}

.control
set num_threads=1
set wr_singlescale
foreach code 4 16 31
  let b = $code * 0.3125e-6
  let n = 2.5e-6
  if $code < 8
    let n = 0.625e-6
  end
  alterparam ibias = $&b
  alterparam ibnset = $&n
  reset
  ac dec 20 20k 5meg
  wrdata section_code$code i(vt1)
end
.endc
.end
