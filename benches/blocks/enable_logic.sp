* internal enable: code 16, then 15 at 20 us, 0 at 40 us and 31 at 60 us, with en high from 2 us
.include ../../cells/bias.sp
.option method=gear reltol=1e-4 klu

vsupply vdd 0 {vdd}
iiref 0 iref 10u
riref iref 0 10meg
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
vc4 code4 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 60u 0 60.01u {vdd})
vc3 code3 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
vc2 code2 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
vc1 code1 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
vc0 code0 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
xbias vdd 0 iref en code4 code3 code2 code1 code0 vy hold1 hold2 ena enb r16 r8 r4 r16b r8b r4b
+ idac ibn1 ibn2 ibo1 ibo2 ibo3 ibo4 irect ibota iset imax outen outenb bias

* capacitor nodes and the dac's load
xch1 hold1 0 cap_cmim w=100u l=100u
xch2 hold2 0 cap_cmim w=100u l=100u
xrl idac vdd 0 rppd w=0.5u l=100u

.control
tran 20n 80u
meas tran on_at_enable when v(ena) = {vdd / 2} rise = 1
meas tran off_at_range when v(ena) = {vdd / 2} fall = 1 td = 10u
meas tran on_after_range when v(ena) = {vdd / 2} rise = 1 td = 21u
meas tran off_at_zero when v(ena) = {vdd / 2} fall = 1 td = 30u
meas tran on_after_zero when v(ena) = {vdd / 2} rise = 1 td = 50u
let mute_range_us = (on_after_range - off_at_range) * 1e6
let zero_off_delay_ns = (off_at_zero - 40u) * 1e9
let restart_delay_us = (on_after_zero - 60u) * 1e6
let enable_delay_ns = (on_at_enable - 2u) * 1e9
echo "enable_delay_ns = $&enable_delay_ns"
echo "mute_range_us = $&mute_range_us"
echo "zero_off_delay_ns = $&zero_off_delay_ns"
echo "restart_delay_us = $&restart_delay_us"
.endc
.end
