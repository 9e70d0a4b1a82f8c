* p-terminal resistance at small signal and at the p-terminal peak of each range, codes 1, 2, 4 and 8
* the peak is 7.1 ua at range 1 and halves each range down, so u = peak / ib is 2.8 at code 1 and 1.4 at codes 2, 4 and 8
.include ../../cells/ccdu.sp
.param ibias = 1u
.param ipk = 1u
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
iib ib 0 {ibias}
iibn ibn 0 2.5u
iin 0 p dc 0 sin(0 {ipk} 100k)
vn n 0 {0.455 * vdd}
xd vdd 0 vy ib ibn p n t1 t1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 ccdu
vt1 t1 0 {vdd / 2}

.control
set num_threads=1
let step = 0
compose biases values 0.3125u 0.625u 1.25u 2.5u
compose peaks values 0.8875u 0.8875u 1.775u 3.55u
compose names values 1 2 4 8
while step < 4
  let b = biases[step]
  let a = peaks[step]
  let code = names[step]
  alterparam ibias = $&b
  alterparam ipk = 1n
  reset
  tran 50n 40u 20u
  meas tran vsmall pp v(p) from=20u to=40u
  let rsmall = vsmall / 2e-9 / 1e3
  set rs = "$&rsmall"
  alterparam ipk = $&a
  reset
  tran 50n 40u 20u
  meas tran vlarge pp v(p) from=20u to=40u
  let rlarge = vlarge / (2 * a) / 1e3
  let ratio = rlarge / $rs
  echo "rp_small_kohm_code$&code = $rs"
  echo "rp_large_kohm_code$&code = $&rlarge"
  echo "rp_ratio_code$&code = $&ratio"
  let step = step + 1
end
.endc
.end
