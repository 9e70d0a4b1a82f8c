* ccdu p-terminal resistance against ib, small signal at 1 khz and large signal at 100 khz
.param ibias = 5u
.param ibnset = 2.5u
.param ipk = 1n
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
iib ib 0 {ibias}
iibn ibn 0 {ibnset}
iin 0 p dc 0 ac 1 sin(0 {ipk} 100k)
vn n 0 {0.455 * vdd}
xd vdd 0 vy ib ibn p n t1 t1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 ccdu
vt1 t1 0 {0.455 * vdd}

.control
set num_threads=1

* small signal at the dac current of codes 1 to 31, n loop at its range's level
foreach code 1 2 4 8 16 31
  let ibstep = $code * 0.3125e-6
  let ibnstep = 2.5e-6
  if $code < 16
    let ibnstep = 1.25e-6
  end
  if $code < 8
    let ibnstep = 0.625e-6
  end
  if $code < 4
    let ibnstep = 0.3125e-6
  end
  alterparam ibias = $&ibstep
  alterparam ibnset = $&ibnstep
  alterparam ipk = 1n
  reset
  ac lin 1 1k 1k
  let rp = vm(p)
  echo "rp_code$code = $&rp"
end

* large signal at the p-terminal peak of the running oscillator, 7.1 ua in range 1 and 0.89 ua at code 1
foreach code 1 16 31
  setplot const
  let b = $code * 0.3125e-6
  let a = 7.1e-6
  let n = 2.5e-6
  if $code < 4
    let a = 0.8875e-6
    let n = 0.3125e-6
  end
  alterparam ibias = $&b
  alterparam ibnset = $&n
  alterparam ipk = $&a
  reset
  tran 50n 40u 20u
  meas tran vswing pp v(p) from=20u to=40u
  let rlarge = vswing / (2 * const.a)
  let u = const.a / const.b
  echo "rp_large_code$code = $&rlarge"
  echo "u_code$code = $&u"
end
.endc
.end
