* rect: detector level, ripple and error against |i1| + |i2| for quadrature taps of 5, 2.5 and 1.25 uA peak at 400 khz
.include ../../cells/rect.sp
.option method=gear reltol=1e-4

.param amp=5u
.param bias=0.5u
.param idle={0.6*amp}

vsupply vdd 0 {vdd}
vtaps vddtap 0 {vdd}

* vy as the bias block makes it
xrvytop vddtap vy 0 rppd w=0.5u l=20u b=9
xrvybot vy 0 0 rppd w=0.5u l=20u b=9
xcvy vy 0 cap_cmim w=80u l=80u

* irect as a cascoded nmos sink at a tenth of its reference, so that the 10 mohm leak stays small
iirect vddtap sinkref {10*bias}
rirect sinkref 0 10meg
xsd sinkref sinkref 0 0 sg13_hv_nmos w=2u l=20u m=10
xso sinkout sinkref 0 0 sg13_hv_nmos w=2u l=20u
vmsink irect sinkin 0
xsc sinkin vcn sinkout 0 sg13_hv_nmos w=2u l=2u

* tap drivers, a cascoded pmos and nmos mirror output meeting at each pin as in the ccdu
xcbp vcp vcp vddtap vddtap sg13_hv_pmos w=2u l=12u
icbp vcp 0 1u
xcbn vcn vcn 0 0 sg13_hv_nmos w=1u l=12u
icbn vddtap vcn 1u

ip1 dp1 0 sin({idle} {amp/2} 400k 0 0 0)
xdp1 dp1 dp1 vddtap vddtap sg13_hv_pmos w=12u l=3u
xop1 sp1 dp1 vddtap vddtap sg13_hv_pmos w=12u l=3u
xcp1 tap1 vcp sp1 vddtap sg13_hv_pmos w=12u l=1u
in1 vddtap dn1 sin({idle} {-amp/2} 400k 0 0 0)
xdn1 dn1 dn1 0 0 sg13_hv_nmos w=6u l=4u
xon1 sn1 dn1 0 0 sg13_hv_nmos w=6u l=4u
xcn1 tap1 vcn sn1 0 sg13_hv_nmos w=6u l=1u
vm1 tap1 in1 0

ip2 dp2 0 sin({idle} {amp/2} 400k 0 0 -90)
xdp2 dp2 dp2 vddtap vddtap sg13_hv_pmos w=12u l=3u
xop2 sp2 dp2 vddtap vddtap sg13_hv_pmos w=12u l=3u
xcp2 tap2 vcp sp2 vddtap sg13_hv_pmos w=12u l=1u
in2 vddtap dn2 sin({idle} {-amp/2} 400k 0 0 -90)
xdn2 dn2 dn2 0 0 sg13_hv_nmos w=6u l=4u
xon2 sn2 dn2 0 0 sg13_hv_nmos w=6u l=4u
xcn2 tap2 vcn sn2 0 sg13_hv_nmos w=6u l=1u
vm2 tap2 in2 0

xrect vdd 0 vy in1 in2 irect vdet vdd 0 rect

* the ota input gate that receives vdet
xload vddtap vdet vddtap vddtap sg13_hv_pmos w=4u l=8u

* a copy of rdet gives its value at this corner
irep 0 rep {amp*4/3.14159265}
xrrep rep 0 0 rppd w=1u l=48u b=7

.control
set cases = ( peak5ua peak2p5ua peak1p25ua scaled2p5ua scaled1p25ua )
compose amps values 5u 2.5u 1.25u 2.5u 1.25u
compose biases values 0.5u 0.5u 0.5u 0.25u 0.125u
let index = 0
foreach case $cases
  let thisamp = amps[index]
  let thisbias = biases[index]
  alterparam amp = $&thisamp
  alterparam bias = $&thisbias
  reset
  save v(vdet) v(rep) i(vm1) i(vm2) i(vsupply) i(vmsink)
  tran 5n 50u 30u
  linearize v(vdet) v(rep) i(vm1) i(vm2) i(vsupply) i(vmsink)
  let taps_mean = mean(abs(i(vm1)) + abs(i(vm2)))
  let vdet_mean = mean(v(vdet))
  let rdet = mean(v(rep)) / (thisamp * 4 / 3.14159265)
  let value = vdet_mean
  echo "vdet_mean_v_$case = $&value"
  let value = (vecmax(v(vdet)) - vecmin(v(vdet))) / vdet_mean * 100
  echo "ripple_pp_pct_$case = $&value"
  foreach harmonic 1 4
    let cosine = mean(v(vdet) * cos(2 * pi * $harmonic * 400k * time))
    let sine = mean(v(vdet) * sin(2 * pi * $harmonic * 400k * time))
    let value = 2 * sqrt(cosine ^ 2 + sine ^ 2) / vdet_mean * 100
    echo "ripple_{$harmonic}f0_pct_$case = $&value"
  end
  let value = (vdet_mean / rdet / taps_mean - 1) * 100
  echo "rect_error_pct_$case = $&value"
  let value = -mean(i(vsupply)) * 1e6
  echo "supply_ua_$case = $&value"
  let value = mean(i(vmsink)) * 1e6
  echo "irect_received_ua_$case = $&value"
  let index = index + 1
end
.endc
