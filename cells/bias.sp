.subckt bias vdd vss iref en code4 code3 code2 code1 code0 vy hold1 hold2 ena enb r16 r8 r4 r16b r8b r4b idac ibn1 ibn2 ibo1 ibo2 ibo3 ibo4 irect ibota iset imax outen outenb

* internal enable: en, a non-zero code and no range change in the last few us
* a range change or a code leaving 0 then restarts the core as the enable edge does, with the
* outputs muted, c1 and c2 held and cint preset, so the new range starts from its own preset
xl_enbn1 enb en vss1 vss sg13_hv_nmos w=2u l=0.5u $ three in series, twice the inverter
xl_enbn2 vss1 steady vss2 vss sg13_hv_nmos w=2u l=0.5u
xl_enbn3 vss2 nonzero vss vss sg13_hv_nmos w=2u l=0.5u
xl_enbp1 enb en vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xl_enbp2 enb steady vdd vdd sg13_hv_pmos w=2u l=0.5u
xl_enbp3 enb nonzero vdd vdd sg13_hv_pmos w=2u l=0.5u
xl_enan ena enb vss vss sg13_hv_nmos w=2u l=0.5u $ drives switch gates in every block
xl_enap ena enb vdd vdd sg13_hv_pmos w=4u l=0.5u $ twice n for mobility

* code 0 detector
* nor gates here are ratioed, parallel nmos against an rhigh pull-up, because an inner node of a series
* stack floats at some codes and the disabled operating point then has no solution
xl_zn0 zero code0 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_zn1 zero code1 vss vss sg13_hv_nmos w=1u l=0.5u
xl_zn2 zero code2 vss vss sg13_hv_nmos w=1u l=0.5u
xl_zn3 zero code3 vss vss sg13_hv_nmos w=1u l=0.5u
xl_zn4 zero code4 vss vss sg13_hv_nmos w=1u l=0.5u
xr_zero vdd zero vss rhigh w=0.5u l=990u $ as r8b, 1 uA at every code but 0
xl_nzn nonzero zero vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_nzp nonzero zero vdd vdd sg13_hv_pmos w=2u l=0.5u

* range change detector: each range line against a copy delayed by about 4 us
* the rhigh and cap_cmim delay runs without bias, because its pulse turns the bias off
xr_d16 r16 d16a vss rhigh w=0.5u l=460u $ 1.5 mohm
xc_d16 d16a vss cap_cmim w=44.7u l=44.7u $ 3 pf
xl_d16bn d16b d16a vss vss sg13_hv_nmos w=1u l=2u $ long, the input ramps slowly
xl_d16bp d16b d16a vdd vdd sg13_hv_pmos w=2u l=2u
xl_d16n d16 d16b vss vss sg13_hv_nmos w=1u l=0.5u
xl_d16p d16 d16b vdd vdd sg13_hv_pmos w=2u l=0.5u
xt_x16a x16 r16b d16 vss sg13_hv_nmos w=1u l=0.5u $ x16 = r16 xor d16
xt_x16b x16 r16 d16 vdd sg13_hv_pmos w=2u l=0.5u
xt_x16c x16 r16 d16b vss sg13_hv_nmos w=1u l=0.5u
xt_x16d x16 r16b d16b vdd sg13_hv_pmos w=2u l=0.5u

xr_d8 r8 d8a vss rhigh w=0.5u l=460u $ as r16
xc_d8 d8a vss cap_cmim w=44.7u l=44.7u
xl_d8bn d8b d8a vss vss sg13_hv_nmos w=1u l=2u
xl_d8bp d8b d8a vdd vdd sg13_hv_pmos w=2u l=2u
xl_d8n d8 d8b vss vss sg13_hv_nmos w=1u l=0.5u
xl_d8p d8 d8b vdd vdd sg13_hv_pmos w=2u l=0.5u
xt_x8a x8 r8b d8 vss sg13_hv_nmos w=1u l=0.5u
xt_x8b x8 r8 d8 vdd sg13_hv_pmos w=2u l=0.5u
xt_x8c x8 r8 d8b vss sg13_hv_nmos w=1u l=0.5u
xt_x8d x8 r8b d8b vdd sg13_hv_pmos w=2u l=0.5u

xr_d4 r4 d4a vss rhigh w=0.5u l=460u $ as r16
xc_d4 d4a vss cap_cmim w=44.7u l=44.7u
xl_d4bn d4b d4a vss vss sg13_hv_nmos w=1u l=2u
xl_d4bp d4b d4a vdd vdd sg13_hv_pmos w=2u l=2u
xl_d4n d4 d4b vss vss sg13_hv_nmos w=1u l=0.5u
xl_d4p d4 d4b vdd vdd sg13_hv_pmos w=2u l=0.5u
xt_x4a x4 r4b d4 vss sg13_hv_nmos w=1u l=0.5u
xt_x4b x4 r4 d4 vdd sg13_hv_pmos w=2u l=0.5u
xt_x4c x4 r4 d4b vss sg13_hv_nmos w=1u l=0.5u
xt_x4d x4 r4b d4b vdd sg13_hv_pmos w=2u l=0.5u

xl_stn16 steady x16 vss vss sg13_hv_nmos w=1u l=0.5u $ nor of the three changes
xl_stn8 steady x8 vss vss sg13_hv_nmos w=1u l=0.5u
xl_stn4 steady x4 vss vss sg13_hv_nmos w=1u l=0.5u
xl_stp16 sts16 x16 vdd vdd sg13_hv_pmos w=4u l=0.5u $ three in series
xl_stp8 sts8 x8 sts16 vdd sg13_hv_pmos w=4u l=0.5u
xl_stp4 steady x4 sts8 vdd sg13_hv_pmos w=4u l=0.5u
xw_x16 x16 vss cparasitic c=2f $ wire
xw_x8 x8 vss cparasitic c=2f $ wire
xw_x4 x4 vss cparasitic c=2f $ wire
xw_sts16 sts16 vss cparasitic c=1f $ wire
xw_sts8 sts8 vss cparasitic c=1f $ wire
xw_vss1 vss1 vss cparasitic c=1f $ wire
xw_vss2 vss2 vss cparasitic c=1f $ wire

* range thermometer
xl_r16bn r16b code4 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_r16bp r16b code4 vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xl_r16n r16 r16b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_r16p r16 r16b vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility

xl_r8bn1 r8b code4 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_r8bn2 r8b code3 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xr_r8b vdd r8b vss rhigh w=0.5u l=990u $ 3.2 mohm pull-up, 1 uA from code 8 up
xl_r8n r8 r8b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_r8p r8 r8b vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility

xl_r4bn1 r4b r8 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_r4bn2 r4b code2 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xr_r4b vdd r4b vss rhigh w=0.5u l=990u $ as r8b, 1 uA from code 4 up
xl_r4n r4 r4b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_r4p r4 r4b vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility


* nmos reference, 32 units of 0.3125 uA
* the cascode diode is stacked on the mirror diode, so the iref pin is also the cascode gate line
xm_ref ngate ngate vss vss sg13_hv_nmos w=48u l=24u ng=32 $ 1150 um2, reference side of every pair under 0.13 %
xc_ref iref iref ngate vss sg13_hv_nmos w=64u l=2u ng=32 $ unit cascodes, moderate inversion for headroom
xw_ngate ngate vss cparasitic c=40f $ wire

xs_irefoff iref enb vss vss sg13_hv_nmos w=2u l=0.5u $ sinks the bench current while disabled
xs_ngateoff ngate enb vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch

* nmos cascode gates of the range groups
xt_ncasc4n iref r4 ncasc4 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_ncasc4p iref r4b ncasc4 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_ncasc4off ncasc4 r4b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch
xt_ncasc8n iref r8 ncasc8 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_ncasc8p iref r8b ncasc8 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_ncasc8off ncasc8 r8b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch
xt_ncasc16n iref r16 ncasc16 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_ncasc16p iref r16b ncasc16 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_ncasc16off ncasc16 r16b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch
xw_ncasc4 ncasc4 vss cparasitic c=20f $ wire
xw_ncasc8 ncasc8 vss cparasitic c=20f $ wire
xw_ncasc16 ncasc16 vss cparasitic c=20f $ wire

* pmos reference leg, 0.625 uA
xm_pref dpref ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units
xc_pref pcasc iref dpref vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 units
xp_ref pgate pgate vdd vdd sg13_hv_pmos w=2u l=8u $ gm/id near 5 at 0.625 uA, small leg for the supply budget
xq_ref pcasc pcasc pgate vdd sg13_hv_pmos w=4u l=1u $ wide cascode, low vsg for source compliance
xs_pgateoff pgate ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xs_pcascoff pcasc ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dpref dpref vss cparasitic c=2f $ wire
xw_pgate pgate vss cparasitic c=20f $ wire
xw_pcasc pcasc vss cparasitic c=20f $ wire

* pmos cascode gates of the range groups
xt_pcasc4n pcasc r4 pcasc4 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_pcasc4p pcasc r4b pcasc4 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_pcasc4off pcasc4 r4 vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xt_pcasc8n pcasc r8 pcasc8 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_pcasc8p pcasc r8b pcasc8 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_pcasc8off pcasc8 r8 vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xt_pcasc16n pcasc r16 pcasc16 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_pcasc16p pcasc r16b pcasc16 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_pcasc16off pcasc16 r16 vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_pcasc4 pcasc4 vss cparasitic c=10f $ wire
xw_pcasc8 pcasc8 vss cparasitic c=10f $ wire
xw_pcasc16 pcasc16 vss cparasitic c=10f $ wire

* idac, 10 uA source
xp_idac didac pgate vdd vdd sg13_hv_pmos w=32u l=8u ng=16 $ 16 pmos units
xq_idac idac pcasc didac vdd sg13_hv_pmos w=64u l=1u ng=16 $ 16 cascode units
xs_idacoff idac enb vss vss sg13_hv_nmos w=1u l=0.5u $ holds the dac diode off while disabled
xw_didac didac vss cparasitic c=5f $ wire

* iset, 5 uA source, range scaled
* 5 ua rather than 6.25: a smaller core swing for less distortion, and the buffers' gain of 2.5 makes up the pins
xp_iset_a diseta pgate vdd vdd sg13_hv_pmos w=2u l=8u $ 0.625 uA group, 1 pmos unit
xq_iset_a iset pcasc diseta vdd sg13_hv_pmos w=4u l=1u $ cascode at unit density
xp_iset_b disetb pgate vdd vdd sg13_hv_pmos w=2u l=8u $ 1 group
xq_iset_b iset pcasc4 disetb vdd sg13_hv_pmos w=4u l=1u $ 1 group
xp_iset_c disetc pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=2 $ 2 groups
xq_iset_c iset pcasc8 disetc vdd sg13_hv_pmos w=8u l=1u ng=2 $ 2 groups
xp_iset_d disetd pgate vdd vdd sg13_hv_pmos w=8u l=8u ng=4 $ 4 groups
xq_iset_d iset pcasc16 disetd vdd sg13_hv_pmos w=16u l=1u ng=4 $ 4 groups
xs_isetoff iset enb vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch
xw_diseta diseta vss cparasitic c=2f $ wire
xw_disetb disetb vss cparasitic c=2f $ wire
xw_disetc disetc vss cparasitic c=2f $ wire
xw_disetd disetd vss cparasitic c=2f $ wire

* ibn1, 2.5 uA sink, range scaled
* every 0.3125 uA unit of the four level biases is 36 um2, so a 2.5 uA side is 288 um2 with a pair error
* near 0.27 % (7 nA) at range 1, and one unit still holds 0.75 % of its 0.31 uA at range 4
xm_ibn1_a dibn1a ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, pair error sets the apf1 n-loop dc
xc_ibn1_a ibn1 iref dibn1a vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibn1_b dibn1b ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, pair error sets the apf1 n-loop dc
xc_ibn1_b ibn1 ncasc4 dibn1b vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibn1_c dibn1c ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units, pair error sets the apf1 n-loop dc
xc_ibn1_c ibn1 ncasc8 dibn1c vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xm_ibn1_d dibn1d ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 4 units, pair error sets the apf1 n-loop dc
xc_ibn1_d ibn1 ncasc16 dibn1d vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xs_ibn1off ibn1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibn1a dibn1a vss cparasitic c=2f $ wire
xw_dibn1b dibn1b vss cparasitic c=2f $ wire
xw_dibn1c dibn1c vss cparasitic c=2f $ wire
xw_dibn1d dibn1d vss cparasitic c=2f $ wire

* ibn2, 2.5 uA sink, range scaled
xm_ibn2_a dibn2a ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, pair error sets the apf2 n-loop dc
xc_ibn2_a ibn2 iref dibn2a vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibn2_b dibn2b ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, pair error sets the apf2 n-loop dc
xc_ibn2_b ibn2 ncasc4 dibn2b vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibn2_c dibn2c ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units, pair error sets the apf2 n-loop dc
xc_ibn2_c ibn2 ncasc8 dibn2c vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xm_ibn2_d dibn2d ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 4 units, pair error sets the apf2 n-loop dc
xc_ibn2_d ibn2 ncasc16 dibn2d vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xs_ibn2off ibn2 ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibn2a dibn2a vss cparasitic c=2f $ wire
xw_dibn2b dibn2b vss cparasitic c=2f $ wire
xw_dibn2c dibn2c vss cparasitic c=2f $ wire
xw_dibn2d dibn2d vss cparasitic c=2f $ wire

* ibo1, 2.5 uA sink, range scaled
xm_ibo1_a dibo1a ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io1p buffer idle
xc_ibo1_a ibo1 iref dibo1a vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo1_b dibo1b ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io1p buffer idle
xc_ibo1_b ibo1 ncasc4 dibo1b vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo1_c dibo1c ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units, io1p buffer idle
xc_ibo1_c ibo1 ncasc8 dibo1c vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xm_ibo1_d dibo1d ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 4 units, io1p buffer idle
xc_ibo1_d ibo1 ncasc16 dibo1d vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xs_ibo1off ibo1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibo1a dibo1a vss cparasitic c=2f $ wire
xw_dibo1b dibo1b vss cparasitic c=2f $ wire
xw_dibo1c dibo1c vss cparasitic c=2f $ wire
xw_dibo1d dibo1d vss cparasitic c=2f $ wire

* ibo2, 2.5 uA sink, range scaled
xm_ibo2_a dibo2a ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io1n buffer idle
xc_ibo2_a ibo2 iref dibo2a vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo2_b dibo2b ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io1n buffer idle
xc_ibo2_b ibo2 ncasc4 dibo2b vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo2_c dibo2c ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units, io1n buffer idle
xc_ibo2_c ibo2 ncasc8 dibo2c vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xm_ibo2_d dibo2d ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 4 units, io1n buffer idle
xc_ibo2_d ibo2 ncasc16 dibo2d vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xs_ibo2off ibo2 ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibo2a dibo2a vss cparasitic c=2f $ wire
xw_dibo2b dibo2b vss cparasitic c=2f $ wire
xw_dibo2c dibo2c vss cparasitic c=2f $ wire
xw_dibo2d dibo2d vss cparasitic c=2f $ wire

* ibo3, 2.5 uA sink, range scaled
xm_ibo3_a dibo3a ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io2p buffer idle
xc_ibo3_a ibo3 iref dibo3a vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo3_b dibo3b ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io2p buffer idle
xc_ibo3_b ibo3 ncasc4 dibo3b vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo3_c dibo3c ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units, io2p buffer idle
xc_ibo3_c ibo3 ncasc8 dibo3c vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xm_ibo3_d dibo3d ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 4 units, io2p buffer idle
xc_ibo3_d ibo3 ncasc16 dibo3d vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xs_ibo3off ibo3 ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibo3a dibo3a vss cparasitic c=2f $ wire
xw_dibo3b dibo3b vss cparasitic c=2f $ wire
xw_dibo3c dibo3c vss cparasitic c=2f $ wire
xw_dibo3d dibo3d vss cparasitic c=2f $ wire

* ibo4, 2.5 uA sink, range scaled
xm_ibo4_a dibo4a ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io2n buffer idle
xc_ibo4_a ibo4 iref dibo4a vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo4_b dibo4b ngate vss vss sg13_hv_nmos w=1.5u l=24u $ 1 unit, io2n buffer idle
xc_ibo4_b ibo4 ncasc4 dibo4b vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xm_ibo4_c dibo4c ngate vss vss sg13_hv_nmos w=3u l=24u ng=2 $ 2 units, io2n buffer idle
xc_ibo4_c ibo4 ncasc8 dibo4c vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xm_ibo4_d dibo4d ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 4 units, io2n buffer idle
xc_ibo4_d ibo4 ncasc16 dibo4d vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xs_ibo4off ibo4 ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibo4a dibo4a vss cparasitic c=2f $ wire
xw_dibo4b dibo4b vss cparasitic c=2f $ wire
xw_dibo4c dibo4c vss cparasitic c=2f $ wire
xw_dibo4d dibo4d vss cparasitic c=2f $ wire

* irect, 0.5 uA sink, range scaled
* a fifth of the unit is made by five times the length at unit width, because a narrow device
* misses the ratio by 15 % and drifts 8 % over corners
xm_irect_a directa ngate vss vss sg13_hv_nmos w=1.5u l=120u $ 0.0625 uA group
xc_irect_a irect iref directa vss sg13_hv_nmos w=0.4u l=2u $ cascode at unit density
xm_irect_b directb ngate vss vss sg13_hv_nmos w=1.5u l=120u $ 1 group
xc_irect_b irect ncasc4 directb vss sg13_hv_nmos w=0.4u l=2u $ 1 group
xm_irect_c directc ngate vss vss sg13_hv_nmos w=3u l=120u ng=2 $ 2 groups
xc_irect_c irect ncasc8 directc vss sg13_hv_nmos w=0.8u l=2u ng=2 $ 2 groups
xm_irect_d directd ngate vss vss sg13_hv_nmos w=6u l=120u ng=4 $ 4 groups
xc_irect_d irect ncasc16 directd vss sg13_hv_nmos w=1.6u l=2u ng=4 $ 4 groups
xs_irectoff irect ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_directa directa vss cparasitic c=2f $ wire
xw_directb directb vss cparasitic c=2f $ wire
xw_directc directc vss cparasitic c=2f $ wire
xw_directd directd vss cparasitic c=2f $ wire

* ibota, 2 uA sink
xm_ibota dibota ngate vss vss sg13_hv_nmos w=12u l=30u ng=8 $ 6.4 units as 8 unit fingers at 1.25 times the length
xc_ibota ibota iref dibota vss sg13_hv_nmos w=12.8u l=2u $ cascode at unit density
xs_ibotaoff ibota ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dibota dibota vss cparasitic c=2f $ wire

* imax, 12 uA sink, range scaled
xm_imax_a dimaxa ngate vss vss sg13_hv_nmos w=7.5u l=25u ng=5 $ 1.5 uA group, 4.8 units as 5 unit fingers
xc_imax_a imax iref dimaxa vss sg13_hv_nmos w=9.6u l=2u $ cascode at unit density
xm_imax_b dimaxb ngate vss vss sg13_hv_nmos w=7.5u l=25u ng=5 $ 1 group
xc_imax_b imax ncasc4 dimaxb vss sg13_hv_nmos w=9.6u l=2u $ 1 group
xm_imax_c dimaxc ngate vss vss sg13_hv_nmos w=15u l=25u ng=10 $ 2 groups
xc_imax_c imax ncasc8 dimaxc vss sg13_hv_nmos w=19.2u l=2u ng=2 $ 2 groups
xm_imax_d dimaxd ngate vss vss sg13_hv_nmos w=30u l=25u ng=20 $ 4 groups
xc_imax_d imax ncasc16 dimaxd vss sg13_hv_nmos w=38.4u l=2u ng=4 $ 4 groups
xs_imaxoff imax ena vdd vdd sg13_hv_pmos w=1u l=0.5u $ minimum switch
xw_dimaxa dimaxa vss cparasitic c=2f $ wire
xw_dimaxb dimaxb vss cparasitic c=2f $ wire
xw_dimaxc dimaxc vss cparasitic c=2f $ wire
xw_dimaxd dimaxd vss cparasitic c=2f $ wire

* vy divider
* the string takes about 3.9 uA, what the supply budget leaves after iref, idac and the pmos leg
* the string stays on while disabled, so the hold levels exist before the enable edge
xr_lift vdd dtop0 vss rppd w=0.5u l=15u b=9 $ 49 kohm on top puts vy near 0.47 vdd, the nmos side of the loops is the tighter one
xr_top1 dtop0 dtop1 vss rppd w=0.5u l=20u b=9 $ 106 kohm segment, four a side
xr_top2 dtop1 dtop2 vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xr_top3 dtop2 dtop3 vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xr_top4 dtop3 vyplus vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xr_step vyplus vyd vss rppd w=0.5u l=10u $ 5.2 kohm for the 20 mv hold step
xr_bot1 vyd dbot3 vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xr_bot2 dbot3 dbot2 vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xr_bot3 dbot2 dbot1 vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xr_bot4 dbot1 vss vss rppd w=0.5u l=20u b=9 $ 106 kohm segment
xc_vyd vyd vss cap_cmim w=40u l=40u $ 2.4 pf holds the divider against the hold switch charge
xw_dtop1 dtop1 vss cparasitic c=5f $ wire
xw_dtop2 dtop2 vss cparasitic c=5f $ wire
xw_dtop3 dtop3 vss cparasitic c=5f $ wire
xw_vyplus vyplus vss cparasitic c=10f $ wire
xw_dbot3 dbot3 vss cparasitic c=5f $ wire
xw_dbot2 dbot2 vss cparasitic c=5f $ wire
xw_dbot1 dbot1 vss cparasitic c=5f $ wire
xw_dtop0 dtop0 vss cparasitic c=2f $ wire

* vy buffer, a class-ab follower pair on a translinear loop
* every class-ab loop injects its followers' gate current into vy, so vy must be low impedance at the signal frequency
xp_vyb dvyb pgate vdd vdd sg13_hv_pmos w=4u l=8u ng=2 $ 1.25 uA, 2 pmos units
xq_vyb gvyn pcasc dvyb vdd sg13_hv_pmos w=8u l=1u ng=2
xm_vyb dvybn ngate vss vss sg13_hv_nmos w=6u l=24u ng=4 $ 1.25 uA, 4 nmos units
xc_vyb gvyp iref dvybn vss sg13_hv_nmos w=8u l=2u ng=4
xm_vyn gvyn gvyn vyd vss sg13_hv_nmos w=5u l=2u
xm_vyp gvyp gvyp vyd vyd sg13_hv_pmos w=25u l=2u
xm_vyfn vdd gvyn vy vss sg13_hv_nmos w=20u l=2u $ followers at 4 x the loop, 5 uA idle, near 3 kohm out
xm_vyfp vss gvyp vy vy sg13_hv_pmos w=100u l=2u $ wells on their sources, like the ccdu loops
xc_vy vy vss cap_cmim w=80u l=80u $ 9.6 pf
xs_vyboff gvyn enb vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch
xs_vyboffp gvyp enb vyd vss sg13_hv_nmos w=1u l=0.5u $ to the well level, since a pmos gate and drain at vdd would forward-bias the well at vyd
* while disabled vy rests on the divider, so the loops, and the capacitor nodes held at its level, start where they will run
xs_vyrestn vy enb vyd vss sg13_hv_nmos w=2u l=0.5u
xs_vyrestp vy ena vyd vdd sg13_hv_pmos w=4u l=0.5u
xw_dvyb dvyb vss cparasitic c=2f $ wire
xw_dvybn dvybn vss cparasitic c=2f $ wire
xw_gvyn gvyn vss cparasitic c=5f $ wire
xw_gvyp gvyp vss cparasitic c=5f $ wire

* hold release, a few us after the bias is up
* the holds stay on until the loops are biased, so the capacitor nodes leave vy and vy + 20 mV and not wherever the unbiased followers pulled them
xp_dly ddly pgate vdd vdd sg13_hv_pmos w=2u l=8u $ 0.625 uA unit
xq_dly cdly pcasc ddly vdd sg13_hv_pmos w=4u l=1u
xc_dly cdly vss cap_cmim w=26u l=26u $ 1 pf, about 2.6 us to the inverter threshold
xs_dly cdly enb vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch
xl_dlybn holdb cdly vss vss sg13_hv_nmos w=1u l=2u $ long, the ramp is slow
xl_dlybp holdb cdly vdd vdd sg13_hv_pmos w=2u l=2u
xl_dlyn hold holdb vss vss sg13_hv_nmos w=1u l=0.5u
xl_dlyp hold holdb vdd vdd sg13_hv_pmos w=2u l=0.5u
xw_ddly ddly vss cparasitic c=2f $ wire
xw_holdb holdb vss cparasitic c=5f $ wire
xw_hold hold vss cparasitic c=10f $ wire

* output enable, after the hold release
* the outputs stay off through the start-up of the bias, vy and the loops, whose steps reached the pins
* as pulses of up to 40 ua on the extracted core
xl_oenbn outenb hold vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_oenbp outenb hold vdd vdd sg13_hv_pmos w=2u l=0.5u
xl_oenn outen outenb vss vss sg13_hv_nmos w=2u l=0.5u $ drives the switch gates of both buffers
xl_oenp outen outenb vdd vdd sg13_hv_pmos w=4u l=0.5u
xw_outenb outenb vss cparasitic c=5f $ wire
xw_outen outen vss cparasitic c=20f $ wire

* hold switches
* both gates are the same size, so their charge and junction loads on the capacitor nodes match
xs_hold1n hold1 holdb vy vss sg13_hv_nmos w=4u l=0.5u $ wide, the capacitor nodes charge to vy before the release
xs_hold1p hold1 hold vy vdd sg13_hv_pmos w=8u l=0.5u
xs_hold2n hold2 holdb vy vss sg13_hv_nmos w=4u l=0.5u $ same as hold1
xs_hold2p hold2 hold vy vdd sg13_hv_pmos w=8u l=0.5u

* middle nodes of the cascoded sinks and sources, parked while disabled
* both devices of each stack are off then, so without these the nodes float and the disabled operating point has no solution
xs_dpref dpref enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn1a dibn1a enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn1b dibn1b enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn1c dibn1c enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn1d dibn1d enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn2a dibn2a enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn2b dibn2b enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn2c dibn2c enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibn2d dibn2d enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo1a dibo1a enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo1b dibo1b enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo1c dibo1c enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo1d dibo1d enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo2a dibo2a enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo2b dibo2b enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo2c dibo2c enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibo2d dibo2d enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_directa directa enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_directb directb enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_directc directc enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_directd directd enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dimaxa dimaxa enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dimaxb dimaxb enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dimaxc dimaxc enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dimaxd dimaxd enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dibota dibota enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_dvybn dvybn enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_didac didac ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xs_diseta diseta ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xs_disetb disetb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xs_disetc disetc ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xs_disetd disetd ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xs_dvyb dvyb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xs_ddly ddly ena vdd vdd sg13_hv_pmos w=1u l=0.5u

.ends bias
