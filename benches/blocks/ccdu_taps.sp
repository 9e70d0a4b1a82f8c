* all-pass section at the code's bias, apf1 and apf2 tap configurations: gain and lag of each output tap where apf1's tap a turns 90 degrees
.include ../../cells/ccdu.sp
vsup vdd 0 {vdd}
vyr vy 0 {0.455 * vdd}
.param vtap = {0.455 * vdd}

* apf1: every tap live, line dummies parked
iiba iba 0 {code * 0.3125u}
iibna ibna 0 2.5u
iinpa 0 pa dc 0 ac 2
iinna 0 na dc 0 ac 1
vcapa pa pca 0
xc1a pca 0 cap_cmim w=53.4u l=53.4u
xc2a pca 0 cap_cmim w=53.4u l=53.4u
xc3a pca 0 cap_cmim w=53.4u l=53.4u
xc4a pca 0 cap_cmim w=53.4u l=53.4u
xc5a pca 0 cap_cmim w=53.4u l=53.4u
xc6a pca 0 cap_cmim w=53.4u l=53.4u
xc7a pca 0 cap_cmim w=53.4u l=53.4u
xc8a pca 0 cap_cmim w=53.4u l=53.4u
xa vdd 0 vy iba ibna pa na anfp anfn apfp apfn arcp arcn aap aan abp abn acp acn adp adn vdd 0 vdd 0 vdd 0 ccdu
vanfp anfp 0 {vtap}
vanfn anfn 0 {vtap}
vapfp apfp 0 {vtap}
vapfn apfn 0 {vtap}
varcp arcp 0 {vtap}
varcn arcn 0 {vtap}
vaap aap 0 {vtap}
vaan aan 0 {vtap}
vabp abp 0 {vtap}
vabn abn 0 {vtap}
vacp acp 0 {vtap}
vacn acn 0 {vtap}
vadp adp 0 {vtap}
vadn adn 0 {vtap}

* apf2: nf, b and d parked, line dummies off
iibb ibb 0 {code * 0.3125u}
iibnb ibnb 0 2.5u
iinpb 0 pb dc 0 ac 2
iinnb 0 nb dc 0 ac 1
vcapb pb pcb 0
xc1b pcb 0 cap_cmim w=53.4u l=53.4u
xc2b pcb 0 cap_cmim w=53.4u l=53.4u
xc3b pcb 0 cap_cmim w=53.4u l=53.4u
xc4b pcb 0 cap_cmim w=53.4u l=53.4u
xc5b pcb 0 cap_cmim w=53.4u l=53.4u
xc6b pcb 0 cap_cmim w=53.4u l=53.4u
xc7b pcb 0 cap_cmim w=53.4u l=53.4u
xc8b pcb 0 cap_cmim w=53.4u l=53.4u
xb vdd 0 vy ibb ibnb pb nb vdd 0 bpfp bpfn brcp brcn bap ban vdd 0 bcp bcn bdp bdn bsp bsn 0 vdd vdd 0 ccdu
vbpfp bpfp 0 {vtap}
vbpfn bpfn 0 {vtap}
vbrcp brcp 0 {vtap}
vbrcn brcn 0 {vtap}
vbap bap 0 {vtap}
vban ban 0 {vtap}
vbcp bcp 0 {vtap}
vbcn bcn 0 {vtap}
* the parked d's ports and rails, through meters
vbdp bdp 0 0
vbdn bdn vdd 0
vbsp bsp 0 0
vbsn bsn vdd 0

.control
set num_threads=1
op
let idle = @n.xa.xmdb.nsg13_hv_nmos[ids] * 1e6
echo "line_idle_ua = $&idle"
let parked = (abs(i(vbdp)) + abs(i(vbdn)) + abs(i(vbsp)) + abs(i(vbsn))) * 1e9
echo "parked_d_na = $&parked"
let copies = (abs(@n.xb.xmdp5.nsg13_hv_pmos[ids]) + abs(@n.xb.xmdn5.nsg13_hv_nmos[ids])) * 1e9
echo "parked_d_copies_na = $&copies"

ac dec 400 100k 5meg

* the follower pair of p takes the input less the capacitor current, so the ideal tap is that less n's input
let ideala = i(vcapa) - 1
let idealb = i(vcapb) - 1
let tapa1 = i(vaap) + i(vaan)
let tapb1 = i(vabp) + i(vabn)
let tapc1 = -(i(vacp) + i(vacn))
let tapd1 = -(i(vadp) + i(vadn))
let tappf1 = (i(vapfp) + i(vapfn)) / 2
let tapa2 = i(vbap) + i(vban)
let tapc2 = -(i(vbcp) + i(vbcn))
let tappf2 = (i(vbpfp) + i(vbpfn)) / 2
let phase1 = 180 / pi * ph(tapa1)
let phase2 = 180 / pi * ph(tapa2)
let phasepf = 180 / pi * ph(tappf1)

* gain of each tap, its lag against the ideal section, and each half's own pole against the feed tap's half
let gain_a_apf1 = mag(tapa1)
let gain_b_apf1 = mag(tapb1)
let gain_c_apf1 = mag(tapc1)
let gain_d_apf1 = mag(tapd1)
let gain_pf_apf1 = mag(tappf1)
let gain_a_apf2 = mag(tapa2)
let gain_c_apf2 = mag(tapc2)
let gain_pf_apf2 = mag(tappf2)
let lag_a_apf1 = 180 / pi * ph(ideala / tapa1)
let lag_b_apf1 = 180 / pi * ph(ideala / tapb1)
let lag_c_apf1 = 180 / pi * ph(ideala / tapc1)
let lag_d_apf1 = 180 / pi * ph(ideala / tapd1)
let lag_pf_apf1 = 180 / pi * ph(ideala / tappf1)
let lag_a_apf2 = 180 / pi * ph(idealb / tapa2)
let lag_c_apf2 = 180 / pi * ph(idealb / tapc2)
let lag_pf_apf2 = 180 / pi * ph(idealb / tappf2)
let pole_a_top = 180 / pi * ph(i(vapfp) / i(vaap))
let pole_a_bottom = 180 / pi * ph(i(vapfn) / i(vaan))
let pole_c_top = 180 / pi * ph(-i(vapfp) / i(vacn))
let pole_c_bottom = 180 / pi * ph(-i(vapfn) / i(vacp))

meas ac f90 when phase1 = 90
meas ac f90_apf2 when phase2 = 90
meas ac f90_feed when phasepf = 90
foreach name gain_a_apf1 gain_b_apf1 gain_c_apf1 gain_d_apf1 gain_pf_apf1 gain_a_apf2 gain_c_apf2 gain_pf_apf2 lag_a_apf1 lag_b_apf1 lag_c_apf1 lag_d_apf1 lag_pf_apf1 lag_a_apf2 lag_c_apf2 lag_pf_apf2 pole_a_top pole_a_bottom pole_c_top pole_c_bottom
  meas ac $name find $name when phase1 = 90
end
let f90_khz = f90 / 1e3
let f90_apf2_khz = f90_apf2 / 1e3
let f90_feed_khz = f90_feed / 1e3
let lag_c_minus_a_apf1 = lag_c_apf1 - lag_a_apf1
let lag_d_minus_a_apf1 = lag_d_apf1 - lag_a_apf1
let lag_c_minus_a_apf2 = lag_c_apf2 - lag_a_apf2
let lag_a_apf2_minus_apf1 = lag_a_apf2 - lag_a_apf1
let line_pole_apf1_mhz = f90 / tan(lag_pf_apf1 * pi / 180) / 1e6
let line_pole_apf2_mhz = f90 / tan(lag_pf_apf2 * pi / 180) / 1e6
echo "f90_khz = $&f90_khz"
echo "f90_apf2_khz = $&f90_apf2_khz"
echo "f90_feed_khz = $&f90_feed_khz"
echo "lag_c_minus_a_apf1 = $&lag_c_minus_a_apf1"
echo "lag_d_minus_a_apf1 = $&lag_d_minus_a_apf1"
echo "lag_c_minus_a_apf2 = $&lag_c_minus_a_apf2"
echo "lag_a_apf2_minus_apf1 = $&lag_a_apf2_minus_apf1"
echo "line_pole_apf1_mhz = $&line_pole_apf1_mhz"
echo "line_pole_apf2_mhz = $&line_pole_apf2_mhz"
.endc
.end
