* oscillator core: apf1, apf2 and the inverting amplifier

.subckt core vdd vss vy ib1 ib2 ibn1 ibn2 iba1 iba2 r16 r8 r4 r16b r8b r4b p1 p2 pf2 pa rc1 rc2 o1p o1n o2p o2n ena enb

* apf1: feeds apf2, the rectifier and both io1 pins, its dummies on
xapf1 vdd vss vy ib1 ibn1 p1 n1 n2 n2 p2 p2 rc1 rc1 o1p o1p o1p o1p o1n o1n o1n o1n vdd vss vdd vss ena enb ccdu

* apf2: feeds the inverter through pf2, the rectifier and one tap of each io2 pin
xapf2 vdd vss vy ib2 ibn2 p2 n2 vdd vss pf2 pf2 rc2 rc2 o2n o2n vdd vss o2p o2p vss vdd vss vdd vss vdd ena enb ccdu

* inverting amplifier, fed at its p terminal so that every tap stays one mirror stage
* io2p takes the inverter's direct tap and apf2's crossed one, so that io2 lags io1
xinv vdd vss vy iba1 iba2 pa na n1 n1 p1 p1 vdd vss o2p o2p vdd vss o2n o2n vss vdd vss vdd vss vdd ena enb ccdu

* c1 and c2, 8 units of 4.28 pf each, centred between f(31) at slow and f(1) at fast
xc1a p1 vss cap_cmim w=53.4u l=53.4u
xc1b p1 vss cap_cmim w=53.4u l=53.4u
xc1c p1 vss cap_cmim w=53.4u l=53.4u
xc1d p1 vss cap_cmim w=53.4u l=53.4u
xc1e p1 vss cap_cmim w=53.4u l=53.4u
xc1f p1 vss cap_cmim w=53.4u l=53.4u
xc1g p1 vss cap_cmim w=53.4u l=53.4u
xc1h p1 vss cap_cmim w=53.4u l=53.4u
xc2a p2 vss cap_cmim w=53.4u l=53.4u
xc2b p2 vss cap_cmim w=53.4u l=53.4u
xc2c p2 vss cap_cmim w=53.4u l=53.4u
xc2d p2 vss cap_cmim w=53.4u l=53.4u
xc2e p2 vss cap_cmim w=53.4u l=53.4u
xc2f p2 vss cap_cmim w=53.4u l=53.4u
xc2g p2 vss cap_cmim w=53.4u l=53.4u
xc2h p2 vss cap_cmim w=53.4u l=53.4u

* ra of 28k, 56k and 112k in ranges 1 to 3, and 320k in range 4, where the amplitude loop's preset
* must sit at k near 1 to start
xra1 pa  ra1 vss rppd w=1u l=108.5u
xra2 ra1 ra2 vss rppd w=1u l=108.5u
xra3 ra2 ra3 vss rppd w=1u l=108.5u
xra4 ra3 ra4 vss rppd w=1u l=108.5u
xra5 ra4 ra5 vss rppd w=1u l=201.5u
xra6 ra5 ra6 vss rppd w=1u l=201.5u
xra7 ra6 ra7 vss rppd w=1u l=201.5u
xra8 ra7 na  vss rppd w=1u l=201.5u

* range bypass switches
xsn1 ra1 r16 ra2 vss sg13_hv_nmos w=4u l=0.45u
xsp1 ra1 r16b ra2 vdd sg13_hv_pmos w=8u l=0.4u
xsn2 ra2 r8 ra4 vss sg13_hv_nmos w=4u l=0.45u
xsp2 ra2 r8b ra4 vdd sg13_hv_pmos w=8u l=0.4u
xsn3 ra4 r4 na vss sg13_hv_nmos w=4u l=0.45u
xsp3 ra4 r4b na vdd sg13_hv_pmos w=8u l=0.4u

.ends core
