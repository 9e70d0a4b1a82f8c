* output buffer: gain, phase, distortion, offset and supply at the range of the code
.include ../../cells/iout.sp

* range scale, 1 at range 1 and halving each range down
.param scale = {(1 + min(1, floor(code / 4)) + 2 * min(1, floor(code / 8)) + 4 * floor(code / 16)) / 8}
.param iqo = {2.5u * scale}
.param peak = {10u * scale}
.param freq = 390k
* the code's own frequency from the tuning law of the osc bench
.param fcode = {45e3 * pow(code, 0.8)}

vsupa vdda 0 {vdd}
vsupb vddb 0 {vdd}
vhalf half 0 {vdd / 2}
vyr vy 0 {0.533 * vdd}
vena ena 0 {vdd}
venb enb 0 0
vr16 r16 0 {vdd * floor(code / 16)}
vr8 r8 0 {vdd * min(1, floor(code / 8))}
vr4 r4 0 {vdd * min(1, floor(code / 4))}
vr16b r16b 0 {vdd * (1 - floor(code / 16))}
vr8b r8b 0 {vdd * (1 - min(1, floor(code / 8)))}
vr4b r4b 0 {vdd * (1 - min(1, floor(code / 4)))}

* buffer a as iout1, the whole signal into p and n open
iiba iba 0 {iqo}
iina 0 pa dc 0 ac 1 sin(0 {peak} {freq})
rina pa vy 1g
xcna na 0 cparasitic c=10f
xa vdda 0 vy iba pa na opa ona r16 r8 r4 r16b r8b r4b ena enb iout

* buffer b as iout2, half the signal into p and its opposite into n
iibb ibb 0 {iqo}
iinbp 0 pb dc 0 ac 0.5 sin(0 {peak / 2} {freq})
iinbn 0 nb dc 0 ac 0.5 180 sin(0 {-peak / 2} {freq})
rinbp pb vy 1g
rinbn nb vy 1g
xb vddb 0 vy ibb pb nb opb onb r16 r8 r4 r16b r8b r4b ena enb iout

* loads at vdd/2, 1 kohm parallel 10 pf
vmopa opa lopa 0
vmona ona lona 0
vmopb opb lopb 0
vmonb onb lonb 0
rlopa lopa half 1k
rlona lona half 1k
rlopb lopb half 1k
rlonb lonb half 1k
clopa lopa half 10p
clona lona half 10p
clopb lopb half 10p
clonb lonb half 10p

.csparam fcode = {fcode}
.csparam vddset = {vdd}
.control
op
let idd_ua = -i(vsupa) * 1e6
let dc_opa_ua = i(vmopa) * 1e6
let dc_ona_ua = i(vmona) * 1e6
let dc_opb_ua = i(vmopb) * 1e6
let dc_onb_ua = i(vmonb) * 1e6
echo "idd_ua = $&idd_ua"
echo "dc_opa_ua = $&dc_opa_ua"
echo "dc_ona_ua = $&dc_ona_ua"
echo "dc_opb_ua = $&dc_opb_ua"
echo "dc_onb_ua = $&dc_onb_ua"

let fcode_khz = fcode / 1e3
echo "fcode_khz = $&fcode_khz"

ac dec 100 50k 10meg
foreach point 390e3 700e3 $&fcode
  meas ac gain_opa find vm(vmopa#branch) at=$point
  meas ac gain_ona find vm(vmona#branch) at=$point
  meas ac gain_opb find vm(vmopb#branch) at=$point
  meas ac phase_opa find vp(vmopa#branch) at=$point
  meas ac phase_ona find vp(vmona#branch) at=$point
  meas ac phase_opb find vp(vmopb#branch) at=$point
  meas ac phase_onb find vp(vmonb#branch) at=$point
  let tag = floor($point / 1000 + 0.5)
  if $point = fcode
    let tag = 0
  end
  let lag_opa = -phase_opa * 180 / pi
  let lag_opb = -phase_opb * 180 / pi
  let complement_a = (phase_ona - phase_opa) * 180 / pi
  let complement_a = complement_a - 360 * floor((complement_a + 360) / 360) + 180
  let complement_b = (phase_onb - phase_opb) * 180 / pi
  let complement_b = complement_b - 360 * floor((complement_b + 360) / 360) + 180
  let match_pct = (gain_opa / gain_opb - 1) * 100
  let ratio_ona = gain_ona / gain_opa
  echo "gain_op_$&tag = $&gain_opa"
  echo "gain_on_$&tag = $&gain_ona"
  echo "lag_op_deg_$&tag = $&lag_opa"
  echo "lag_op_iout2_deg_$&tag = $&lag_opb"
  echo "complement_deg_$&tag = $&complement_a"
  echo "complement_iout2_deg_$&tag = $&complement_b"
  echo "gain_match_pct_$&tag = $&match_pct"
  echo "on_over_op_$&tag = $&ratio_ona"
end

save i(vmopa) i(vmona) i(vmopb) i(vmonb)
set index = 0
foreach point 390e3 700e3 $&fcode
  alterparam freq = $point
  reset
  let period = 1 / $point
  let tstep = period / 200
  let tstop = 8 * period
  tran $&tstep $&tstop 0 $&tstep
  write iout_gain_{$index}.raw i(vmopa) i(vmona) i(vmopb) i(vmonb)
  let next = $index + 1
  set index = "$&next"
end

* disabled, every pin must stay under 10 na
alter vena dc = 0
alter venb dc = $&vddset
alter iina sin = [ 0 0 390e3 ]
alter iinbp sin = [ 0 0 390e3 ]
alter iinbn sin = [ 0 0 390e3 ]
op
let off_opa_na = i(vmopa) * 1e9
let off_ona_na = i(vmona) * 1e9
let off_idd_na = -i(vsupa) * 1e9
let off_p_mv = (v(pa) - v(vy)) * 1e3
echo "off_opa_na = $&off_opa_na"
echo "off_ona_na = $&off_ona_na"
echo "off_idd_na = $&off_idd_na"
echo "off_p_mv = $&off_p_mv"
.endc
.end
