* inverting amplifier k and lag against iba at 400 khz, iba from 0.5 ua in steps of the square root of 2, fed at its p terminal with range 1's ra
.param iba = 2u
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
iiba1 ib 0 {iba}
iiba2 ibn 0 {iba}
riba1 ib vdd 10meg
riba2 ibn vdd 10meg
iin 0 p dc 0 ac 2
xra p n 0 rppd w=1u l=108.5u
xinv vdd 0 vy ib ibn p n t1 t1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 ccdu
vt1 t1 0 {0.455 * vdd}

.control
set num_threads=1
foreach step 0 1 2 3 4 5 6 7 8
  setplot const
  let ibastep = 0.5e-6 * exp($step * 0.34657359)
  alterparam iba = $&ibastep
  reset
  ac lin 1 400k 400k
  let k = vm(vt1#branch)
  let lag = 180 - vp(vt1#branch) * 180 / pi
  echo "iba_$step = $&const.ibastep"
  echo "k_$step = $&k"
  echo "lag_deg_$step = $&lag"
end
.endc
.end
