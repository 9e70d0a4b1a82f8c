.subckt dac5 vdd vss idac code0 code1 code2 code3 code4 ib1 ib2 enb

* reference, 32 units of 0.3125 uA
* the resistor lifts the cascode gate line above the mirror gate, so the idac pin sits near 1.3 v and the
* mirror drains near 0.55 v without a cascode bias leg
xr_lift idac ngate vss rppd w=0.5u l=78u $ 40 kohm, 0.4 v at 10 uA for mirror headroom
xc_ref ngate idac dref vss sg13_hv_nmos w=64u l=2u ng=32 $ 32 cascode units
xm_ref dref ngate vss vss sg13_hv_nmos w=64u l=32u ng=32 $ 32 units, error common to both outputs
xw_ngate ngate vss cparasitic c=60f $ wire
xw_dref dref vss cparasitic c=10f $ wire

* bit switches on the cascode gates
* one gate line a bit serves both outputs, so ib1 and ib2 switch together
xl_code0n code0b code0 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_code0p code0b code0 vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xt_casc0n idac code0 casc0 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_casc0p idac code0b casc0 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_casc0off casc0 code0b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch

xl_code1n code1b code1 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_code1p code1b code1 vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xt_casc1n idac code1 casc1 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_casc1p idac code1b casc1 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_casc1off casc1 code1b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch

xl_code2n code2b code2 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_code2p code2b code2 vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xt_casc2n idac code2 casc2 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_casc2p idac code2b casc2 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_casc2off casc2 code2b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch

xl_code3n code3b code3 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_code3p code3b code3 vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xt_casc3n idac code3 casc3 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_casc3p idac code3b casc3 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_casc3off casc3 code3b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch

xl_code4n code4b code4 vss vss sg13_hv_nmos w=1u l=0.5u $ minimum logic
xl_code4p code4b code4 vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice n for mobility
xt_casc4n idac code4 casc4 vss sg13_hv_nmos w=1u l=0.5u $ gate charge only
xt_casc4p idac code4b casc4 vdd sg13_hv_pmos w=1u l=0.5u $ gate charge only
xt_casc4off casc4 code4b vss vss sg13_hv_nmos w=1u l=0.5u $ minimum switch

xw_code0b code0b vss cparasitic c=2f $ wire
xw_code1b code1b vss cparasitic c=2f $ wire
xw_code2b code2b vss cparasitic c=2f $ wire
xw_code3b code3b vss cparasitic c=2f $ wire
xw_code4b code4b vss cparasitic c=2f $ wire
xw_casc0 casc0 vss cparasitic c=10f $ wire
xw_casc1 casc1 vss cparasitic c=10f $ wire
xw_casc2 casc2 vss cparasitic c=10f $ wire
xw_casc3 casc3 vss cparasitic c=10f $ wire
xw_casc4 casc4 vss cparasitic c=15f $ wire

* binary-weighted outputs
* units are 2/32 um (64 um2), so at code 16 the ib1/ib2 ratio is 0.17 % one sigma (30 seeds)
* a bit is one device of unit fingers rather than m copies, because the kit draws its width error
* once an instance and m copies would keep it at full size
* in layout the fingers of ib1 and ib2 alternate along one row, so both outputs see the same gradient
xm_bit0_1 d0_1 ngate vss vss sg13_hv_nmos w=2u l=32u $ 1 unit, ib1/ib2 ratio sets quadrature error
xm_bit0_2 d0_2 ngate vss vss sg13_hv_nmos w=2u l=32u $ 1 unit, ib1/ib2 ratio sets quadrature error
xc_bit0_1 ib1 casc0 d0_1 vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit
xc_bit0_2 ib2 casc0 d0_2 vss sg13_hv_nmos w=2u l=2u $ 1 cascode unit

xm_bit1_1 d1_1 ngate vss vss sg13_hv_nmos w=4u l=32u ng=2 $ 2 units, ib1/ib2 ratio sets quadrature error
xm_bit1_2 d1_2 ngate vss vss sg13_hv_nmos w=4u l=32u ng=2 $ 2 units, ib1/ib2 ratio sets quadrature error
xc_bit1_1 ib1 casc1 d1_1 vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units
xc_bit1_2 ib2 casc1 d1_2 vss sg13_hv_nmos w=4u l=2u ng=2 $ 2 cascode units

xm_bit2_1 d2_1 ngate vss vss sg13_hv_nmos w=8u l=32u ng=4 $ 4 units, ib1/ib2 ratio sets quadrature error
xm_bit2_2 d2_2 ngate vss vss sg13_hv_nmos w=8u l=32u ng=4 $ 4 units, ib1/ib2 ratio sets quadrature error
xc_bit2_1 ib1 casc2 d2_1 vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units
xc_bit2_2 ib2 casc2 d2_2 vss sg13_hv_nmos w=8u l=2u ng=4 $ 4 cascode units

xm_bit3_1 d3_1 ngate vss vss sg13_hv_nmos w=16u l=32u ng=8 $ 8 units, ib1/ib2 ratio sets quadrature error
xm_bit3_2 d3_2 ngate vss vss sg13_hv_nmos w=16u l=32u ng=8 $ 8 units, ib1/ib2 ratio sets quadrature error
xc_bit3_1 ib1 casc3 d3_1 vss sg13_hv_nmos w=16u l=2u ng=8 $ 8 cascode units
xc_bit3_2 ib2 casc3 d3_2 vss sg13_hv_nmos w=16u l=2u ng=8 $ 8 cascode units

xm_bit4_1 d4_1 ngate vss vss sg13_hv_nmos w=32u l=32u ng=16 $ 16 units, ib1/ib2 ratio sets quadrature error
xm_bit4_2 d4_2 ngate vss vss sg13_hv_nmos w=32u l=32u ng=16 $ 16 units, ib1/ib2 ratio sets quadrature error
xc_bit4_1 ib1 casc4 d4_1 vss sg13_hv_nmos w=32u l=2u ng=16 $ 16 cascode units
xc_bit4_2 ib2 casc4 d4_2 vss sg13_hv_nmos w=32u l=2u ng=16 $ 16 cascode units

xw_d0_1 d0_1 vss cparasitic c=2f $ wire
xw_d0_2 d0_2 vss cparasitic c=2f $ wire
xw_d1_1 d1_1 vss cparasitic c=2f $ wire
xw_d1_2 d1_2 vss cparasitic c=2f $ wire
xw_d2_1 d2_1 vss cparasitic c=3f $ wire
xw_d2_2 d2_2 vss cparasitic c=3f $ wire
xw_d3_1 d3_1 vss cparasitic c=5f $ wire
xw_d3_2 d3_2 vss cparasitic c=5f $ wire
xw_d4_1 d4_1 vss cparasitic c=8f $ wire
xw_d4_2 d4_2 vss cparasitic c=8f $ wire

* middle nodes parked while disabled, when idac and both gate lines are at vss
xs_dref dref enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d0_1 d0_1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d0_2 d0_2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d1_1 d1_1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d1_2 d1_2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d2_1 d2_1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d2_2 d2_2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d3_1 d3_1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d3_2 d3_2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d4_1 d4_1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xs_d4_2 d4_2 enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends dac5
