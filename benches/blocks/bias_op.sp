* bias: output currents and vy at codes 16, 12, 5 and 2, then standby after en falls
.include ../../cells/bias.sp
* the series stacks of the code gates leave their inner nodes floating at some codes, and this bench
* has nothing else on them, so 1e12 ohm to ground lets its operating points converge
.option method=gear reltol=1e-4 rshunt=1e12 klu

vsupply vdd 0 {vdd}
vloads vddload 0 {vdd}

iiref 0 iref 10u
riref iref 0 10meg

ven ensource 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
ren ensource en 1k
vcode4 code4source 0 dc 0
rcode4 code4source code4 1k
vcode3 code3source 0 dc 0
rcode3 code3source code3 1k
vcode2 code2source 0 dc 0
rcode2 code2source code2 1k
* code 1 and 0 stay high, so no code of the sweep is 0
vcode1 code1source 0 {vdd}
rcode1 code1source code1 1k
vcode0 code0source 0 {vdd}
rcode0 code0source code0 1k

xbias vdd 0 iref en code4 code3 code2 code1 code0 vy hold1 hold2 ena enb r16 r8 r4 r16b r8b r4b
+ idac ibn1 ibn2 ibo1 ibo2 ibo3 ibo4 irect ibota iset imax outen outenb bias

* capacitor nodes of apf1 and apf2
* a running ccdu holds its p node near vdd/2 through about 9 kohm, which the rppd and midsupply stand for
vmidsupply midsupply 0 {vdd/2}
xchold1 hold1 0 cap_cmim w=171u l=171u
xchold2 hold2 0 cap_cmim w=171u l=171u
xrhold1 hold1 midsupply 0 rppd w=0.5u l=17u
xrhold2 hold2 midsupply 0 rppd w=0.5u l=17u

* sinks into pmos diodes
vmibn1 ibn1load ibn1 0
xlibn1 ibn1load ibn1load vddload vddload sg13_hv_pmos w=5u l=4u
vmibn2 ibn2load ibn2 0
xlibn2 ibn2load ibn2load vddload vddload sg13_hv_pmos w=5u l=4u
vmibo1 ibo1load ibo1 0
xlibo1 ibo1load ibo1load vddload vddload sg13_hv_pmos w=5u l=4u
vmibo2 ibo2load ibo2 0
xlibo2 ibo2load ibo2load vddload vddload sg13_hv_pmos w=5u l=4u
vmibo3 ibo3load ibo3 0
xlibo3 ibo3load ibo3load vddload vddload sg13_hv_pmos w=5u l=4u
vmibo4 ibo4load ibo4 0
xlibo4 ibo4load ibo4load vddload vddload sg13_hv_pmos w=5u l=4u
vmirect irectload irect 0
xlirect irectload irectload vddload vddload sg13_hv_pmos w=1u l=4u
vmibota ibotaload ibota 0
xlibota ibotaload ibotaload vddload vddload sg13_hv_pmos w=4u l=4u
vmimax imaxload imax 0
xlimax imaxload imaxload vddload vddload sg13_hv_pmos w=24u l=4u

* sources into nmos diodes
vmidac idac idacload 0
xlidac idacload idacload 0 0 sg13_hv_nmos w=4.8u l=4u
vmiset iset isetload 0
xliset isetload isetload 0 0 sg13_hv_nmos w=3u l=4u

.control
set sinks = ( ibn1 ibn2 ibo1 ibo2 ibo3 ibo4 irect ibota imax )
set sources = ( idac iset )
set sinkdevices = ( xc_ibn1_a xc_ibn1_d xm_ibn1_a xm_ibn1_d xc_ibn2_a xc_ibn2_d xm_ibn2_a xm_ibn2_d xc_ibo1_a xc_ibo1_d xm_ibo1_a xm_ibo1_d xc_ibo2_a xc_ibo2_d xm_ibo2_a xm_ibo2_d xc_ibo3_a xc_ibo3_d xm_ibo3_a xm_ibo3_d xc_ibo4_a xc_ibo4_d xm_ibo4_a xm_ibo4_d xc_irect_a xc_irect_d xm_irect_a xm_irect_d xc_imax_a xc_imax_d xm_imax_a xm_imax_d xc_ibota xm_ibota )
set sourcedevices = ( xq_idac xp_idac xq_iset_a xq_iset_d xp_iset_a xp_iset_d )

op
let high = v(vdd)
set high = "$&high"

* enabled, one operating point a code
foreach code 16 12 5 2
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * bit4
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let level4 = bit4 * $high
  let level3 = bit3 * $high
  let level2 = bit2 * $high
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  op
  foreach pin $sinks $sources
    let value = i(vm{$pin}) * 1e6
    echo "{$pin}_code{$code}_ua = $&value"
  end
  let value = v(vy)
  echo "vy_code{$code} = $&value"
end

* headroom and supply at code 16
alter vcode4 dc = $high
alter vcode3 dc = 0
alter vcode2 dc = 0
op
let worst = 10
foreach device $sinkdevices
  let margin = @n.xbias.{$device}.nsg13_hv_nmos[vds] - @n.xbias.{$device}.nsg13_hv_nmos[vdss]
  if margin < worst
    let worst = margin
  end
end
echo "saturation_margin_sinks_v = $&worst"
let worst = 10
foreach device $sourcedevices
  let margin = abs(@n.xbias.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xbias.{$device}.nsg13_hv_pmos[vdss])
  if margin < worst
    let worst = margin
  end
end
echo "saturation_margin_sources_v = $&worst"
let value = v(ibn1)
echo "sink_pin_ibn1_v = $&value"
let value = v(imax)
echo "sink_pin_imax_v = $&value"
let value = v(idac)
echo "source_pin_idac_v = $&value"
let value = (10e-6 - v(iref) / 10e6) * 1e6
echo "iref_received_ua = $&value"
let value = (v(xbias.vyplus) - v(vy)) * 1e3
echo "hold_step_mv = $&value"

* en falls at 10 us
tran 20n 40u
meas tran supply_on avg i(vsupply) from=8u to=9.9u
meas tran iset_on avg i(vmiset) from=8u to=9.9u
meas tran supply_off avg i(vsupply) from=35u to=40u
let value = (-supply_on - iset_on) * 1e6
echo "supply_enabled_ua = $&value"
let value = (-supply_on - iset_on + 10e-6 - v(iref)[0] / 10e6) * 1e6
echo "supply_with_iref_ua = $&value"
let value = -supply_off * 1e9
echo "supply_disabled_na = $&value"
foreach pin $sinks $sources
  meas tran off_{$pin} avg i(vm{$pin}) from=35u to=40u
  let value = off_{$pin} * 1e9
  echo "{$pin}_disabled_na = $&value"
end
.endc
