* inverting amplifier gain k against iba, fed at its p terminal as in the core
* iba steps 0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10 and 12 ua give k_0 to k_11
.include ../../cells/ccdu.sp
.param iba = 4u
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
iiba1 ib 0 {iba}
iiba2 ibn 0 {iba}
riba1 ib vdd 10meg
riba2 ibn vdd 10meg
iin 0 p dc 0 ac 2
* ra is range 1's 28 kohm times scale, and every iba step is divided by scale
.param scale = 1
.csparam scale = {scale}
xra p n 0 rppd w=1u l={108.5u * scale}
xinv vdd 0 vy ib ibn p n t1 t1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 ccdu
vt1 t1 0 {0.455 * vdd}

.control
set num_threads=1
let steps = 0
foreach current 0.5u 1u 1.5u 2u 2.5u 3u 4u 5u 6u 8u 10u 12u
  let ibastep = $current / scale
  alterparam iba = $&ibastep
  reset
  ac lin 1 400k 400k
  let k = vm(vt1#branch)
  let lag = 180 - vp(vt1#branch) * 180 / pi
  let index = steps
  echo "k_$&index = $&k"
  echo "lag_deg_$&index = $&lag"
  let steps = steps + 1
end
.endc
.end
