* cell for the mismatch switch test, one line of every kind the cells hold

.subckt sample vdd vss a b c
xm1 a b vss vss sg13_hv_nmos w=2u l=1u mm_ok=0
xm2  a  b  vdd vdd sg13_hv_pmos w=4u l=1u ng=2 mm_ok=0   $ comment naming rppd and cap_cmim
xr1 a c vss rppd w=1u l=20u b=9 mm_ok=0 $ 20 kohm
xc1 c vss cap_cmim w=10u l=10u mm_ok=0
XM4 a b vss vss SG13_HV_NMOS w=2u l=1u mm_ok=0
xm3 a b vss vss sg13_hv_nmos w=2u l=1u mm_ok=0 ; already set
xw1 a vss cparasitic c=5f $ wire
xsub vdd vss a b ccdu
r1 a b 1k
* xm5 a b vss vss sg13_hv_nmos w=2u l=1u
.ends sample
