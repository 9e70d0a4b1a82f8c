* ota5t: ota gain and offset, iba against vdet, the preset with en low then high, and the clamp
.include ../../cells/ota5t.sp
.option method=gear reltol=1e-4

.param enlow=0
.param jump=0
.param start=0
.param track=1
.param scale=1

vsupply vdd 0 {vdd}
vloads vddload 0 {vdd}

* en and its complement as the bias block's gates deliver them, en rises at 10 us
venas enasource 0 pulse({enlow} {vdd} 10u 10n 10n 1 2)
rena enasource ena 1k
venbs enbsource 0 pulse({vdd-enlow} 0 10u 10n 10n 1 2)
renb enbsource enb 1k

* bias currents, cut while en is low as the bias block does
* each reaches its pin through a cascoded mirror at a tenth of a reference fed through 10 mohm
xcbn vcn vcn cbn 0 sg13_hv_nmos w=1u l=8u
xcbn2 cbn cbn 0 0 sg13_hv_nmos w=1u l=8u
icbn vddload vcn 1u
xcbp vcp vcp cbp vddload sg13_hv_pmos w=2u l=8u
xcbp2 cbp cbp vddload vddload sg13_hv_pmos w=2u l=8u
icbp vcp 0 1u

iibota vddload refbota pulse({2e-6*enlow/vdd*10} 20u 10u 10n 10n 1 2)
ribota refbota 0 10meg
xdbota refbota refbota 0 0 sg13_hv_nmos w=4u l=8u m=10
xobota sbota refbota 0 0 sg13_hv_nmos w=4u l=8u
xcbota ibota vcn sbota 0 sg13_hv_nmos w=4u l=2u

iimax vddload refmax pulse({12e-6*scale*enlow/vdd*10} {120u*scale} 10u 10n 10n 1 2)
rimax refmax 0 10meg
xdmax refmax refmax 0 0 sg13_hv_nmos w=8u l=4u m=10
xomax smax refmax 0 0 sg13_hv_nmos w=8u l=4u
xcmax imax vcn smax 0 sg13_hv_nmos w=8u l=2u

iiset refset 0 pulse({6.25e-6*scale*enlow/vdd*10} {62.5u*scale} 10u 10n 10n 1 2)
riset refset vddload 10meg
xdset refset refset vddload vddload sg13_hv_pmos w=4u l=8u m=10
xoset sset refset vddload vddload sg13_hv_pmos w=4u l=8u
xcset iset vcp sset vddload sg13_hv_pmos w=4u l=2u

* vdet follows vref plus a step, through the detector's own output impedance
edet detfollow 0 iset 0 {track}
vstep detsource detfollow ac 1 pwl(0 {start} 10u {start} 40u {start} 40.01u {start+jump*6.25m*scale})
xrdet detsource vdet 0 rppd w=1u l=48u b=7
xcdet vdet 0 cap_cmim w=40u l=40u

* range lines as the bias block's thermometer gives them for the scale of the run
vr16 r16 0 {scale > 0.75 ? vdd : 0}
vr8 r8 0 {scale > 0.375 ? vdd : 0}
vr4b r4b 0 {scale < 0.1875 ? vdd : 0}

xota vdd 0 vdet iset ibota imax ena enb r16 r8 r4b iba1 iba2 ota5t

* inverter bias inputs, pmos diodes as in the ccdu
vmba1 iba1load iba1 0
xlba1 iba1load iba1load vddload vddload sg13_hv_pmos w=32u l=1u
vmba2 iba2load iba2 0
xlba2 iba2load iba2load vddload vddload sg13_hv_pmos w=32u l=1u

* a copy of rz gives its value at this corner
irz 0 rzcopy 0.1u
xrzcopy rzcopy 0 0 rppd w=0.5u l=96u b=23

.control
save all
op
let supplylevel = v(vdd)
let rz = v(rzcopy) / 0.1u
set rzvalue = "$&rz"

* dc transfer with en held high, swept through the whole output range, at range 1 and range 4
alterparam enlow = $&supplylevel
foreach thisscale 0.125 1
  if $thisscale < 0.5
    set range = "_range4"
  else
    set range = ""
  end
  alterparam scale = $thisscale
  reset
  dc vstep -30m 30m 0.05m
  let difference = v(xota.vc) - v(xota.vs)
  let iba = i(vmba1)
  let count = length(difference)

  let k = 0
  while k < count - 1
    if difference[k] * difference[k + 1] <= 0
      let fraction = difference[k] / (difference[k] - difference[k + 1])
      let offset = -30m + (k + fraction) * 0.05m
      let gain = (difference[k + 1] - difference[k]) / 0.05m
      let preset = iba[k] + fraction * (iba[k + 1] - iba[k])
      let ratio = i(vmba1)[k] / i(vmba2)[k]
      break
    end
    let k = k + 1
  end
  let value = offset * 1e3
  echo "ota_offset_mv{$range} = $&value"
  let value = gain
  echo "ota_gain{$range} = $&value"
  let value = preset * 1e6
  echo "iba_at_vc_eq_vs_ua{$range} = $&value"
  let value = (ratio - 1) * 100
  echo "iba1_over_iba2_pct{$range} = $&value"
  let value = vecmax(iba) * 1e6
  echo "iba_clamp_ua{$range} = $&value"
  let value = vecmin(iba) * 1e6
  echo "iba_min_ua{$range} = $&value"
  let value = vecmin(difference)
  echo "vc_minus_vs_low_v{$range} = $&value"
  let value = vecmax(difference)
  echo "vc_minus_vs_high_v{$range} = $&value"

  * steering curve, iba against vc - vs
  compose targets values 0 0.1 0.2 0.3 0.45 0.5 0.6
  let targets = targets - 0.4
  set labels = ( m400mv m300mv m200mv m100mv p50mv p100mv p200mv )
  let index = 0
  foreach label $labels
    let target = targets[index]
    let k = 0
    while k < count - 1
      if (difference[k] - target) * (difference[k + 1] - target) <= 0
        let fraction = (difference[k] - target) / (difference[k] - difference[k + 1])
        let value = (iba[k] + fraction * (iba[k + 1] - iba[k])) * 1e6
        echo "iba_steer_{$label}_ua{$range} = $&value"
        break
      end
      let k = k + 1
    end
    let index = index + 1
  end
end
set offsetvalue = "$&offset"

* transconductance into rz, ac at the balance point
alterparam start = $offsetvalue
reset
ac dec 10 1k 10meg
let current = (v(xota.vc) - v(xota.cz)) / $rzvalue
let value = abs(current[0]) / abs(v(vdet)[0]) * 1e6
echo "ota_gm_us = $&value"
let value = $rzvalue / 1e6
echo "rz_mohm = $&value"
let value = 180 / pi * ph(current[20] / v(vdet)[20])
echo "filter_phase_100khz_deg = $&value"
let value = 180 / pi * ph(current[25] / v(vdet)[25])
echo "filter_phase_316khz_deg = $&value"

* en low then high with vdet at vref, then a step of 1 % of vref at 40 us
alterparam enlow = 0
alterparam start = 0
alterparam jump = 1
reset
tran 20n 100u
linearize i(vmba1) i(vsupply) v(iset)
compose times values 9u 30u 40u 41u 45u 60u 100u
let samples = times * 0
let index = 0
while index < length(times)
  let samples[index] = i(vmba1)[times[index] / 20n]
  let index = index + 1
end
let value = samples[0] * 1e6
echo "iba_en_low_ua = $&value"
let value = samples[1] * 1e6
echo "iba_preset_ua = $&value"
let value = (samples[2] - samples[1]) * 1e6 / 10
echo "iba_drift_at_vref_ua_per_us = $&value"
let value = (samples[4] - samples[2]) * 1e6
echo "iba_step_5us_ua = $&value"
let value = (samples[6] - samples[5]) * 1e6 / 40
echo "iba_step_ramp_ua_per_us = $&value"
let value = -mean(i(vsupply)[1500,2000]) * 1e6
echo "supply_ua = $&value"
let value = mean(v(iset)[1500,2000])
echo "vref_v = $&value"

* start-up: vdet held at zero after the enable edge, the integrator runs into the clamp
alterparam track = 0
alterparam jump = 0
reset
tran 50n 300u
linearize i(vmba1)
let value = i(vmba1)[12u / 50n] * 1e6
echo "iba_after_enable_vdet0_ua = $&value"
let value = i(vmba1)[300u / 50n] * 1e6
echo "iba_clamp_transient_ua = $&value"
.endc
