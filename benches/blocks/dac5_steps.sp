* dac5: ib1 and ib2 at codes 0, 1, 2, 4, 8, 16 and 31, and their ratio at code 16
.include ../../cells/dac5.sp
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vloads vddload 0 {vdd}

iidac 0 idac 10u
ridac idac 0 10meg

vcode0 code0source 0 dc 0
rcode0 code0source code0 1k
vcode1 code1source 0 dc 0
rcode1 code1source code1 1k
vcode2 code2source 0 dc 0
rcode2 code2source code2 1k
vcode3 code3source 0 dc 0
rcode3 code3source code3 1k
vcode4 code4source 0 dc 0
rcode4 code4source code4 1k

xdac vdd 0 idac code0 code1 code2 code3 code4 ib1 ib2 0 dac5

* ccdu bias inputs, pmos diodes
vmib1 ib1load ib1 0
xlib1 ib1load ib1load vddload vddload sg13_hv_pmos w=10u l=4u
vmib2 ib2load ib2 0
xlib2 ib2load ib2load vddload vddload sg13_hv_pmos w=10u l=4u

.control
set devices = ( xm_ref xc_ref xm_bit0_1 xc_bit0_1 xm_bit4_1 xc_bit4_1 xm_bit4_2 xc_bit4_2 )

op
let high = v(vdd)
set high = "$&high"

foreach code 0 1 2 4 8 16 31
  let remainder = $code
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = floor(remainder / weight) * $high
    let remainder = remainder - floor(remainder / weight) * weight
    alter vcode{$bit} dc = $&level
  end
  op
  let value = i(vmib1) * 1e6
  echo "ib1_code{$code}_ua = $&value"
  let value = i(vmib2) * 1e6
  echo "ib2_code{$code}_ua = $&value"
  let received = 10e-6 - v(idac) / 10e6
  let value = (i(vmib1) / ($code * received / 32 + 1e-30) - 1) * 100
  if $code > 0
    echo "ib1_gain_error_code{$code}_pct = $&value"
  end
end

* code 31 is left applied, every unit is on
let worst = 10
foreach device $devices
  let margin = @n.xdac.{$device}.nsg13_hv_nmos[vds] - @n.xdac.{$device}.nsg13_hv_nmos[vdss]
  if margin < worst
    let worst = margin
  end
end
echo "saturation_margin_v = $&worst"
let value = v(idac)
echo "idac_pin_v = $&value"
let value = v(ib1)
echo "ib_pin_v = $&value"

foreach bit 4 3 2 1 0
  alter vcode{$bit} dc = 0
end
alter vcode4 dc = $high
op
let value = i(vmib1) / i(vmib2)
echo "ratio_ib1_ib2_code16 = $&value"

tran 20n 5u
meas tran supply avg i(vsupply) from=3u to=5u
let value = -supply * 1e9
echo "supply_dac_na = $&value"
.endc
