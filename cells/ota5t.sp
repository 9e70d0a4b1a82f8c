* amplitude loop amplifier: five-transistor ota integrating on cint, steering iba out of imax

.subckt ota5t vdd vss vdet iset ibota imax ena enb r16 r8 r4b iba1 iba2

* set point, iset pushed in by the bias block
xrref  iset  vss   vss rppd w=1u l=48u b=7        $ the same device as rdet in rect
xcref  iset  vss   cap_cmim w=40u l=40u           $ the same as crect, so vref and vdet settle alike

* tail and reference level from ibota
xmb    ibota ibota vdd vdd sg13_hv_pmos w=32u l=16u ng=16  $ 16 unit fingers, long for the 1/16 copy
xmt    tail  ibota vdd vdd sg13_hv_pmos w=2u l=16u         $ one unit, 0.125 ua tail
xmr    vs    ibota vdd vdd sg13_hv_pmos w=4u l=16u ng=2    $ two units, 0.25 ua for the reference level
xmrd   vs    vs    vss vss sg13_hv_nmos w=8u l=4u          $ puts vs near the ota's own balance level
xsbo   ibota ena   vdd vdd sg13_hv_pmos w=1u l=0.5u        $ minimum switch

* second detector pole, ahead of the ota so that it loads nothing
xrf    vdet  vdetf vss rppd w=1u l=48u b=7        $ 100 kohm, a copy of rdet
xcf    vdetf vss   cap_cmim w=33u l=33u           $ 1.6 pf, 0.16 us

* five-transistor ota
xmi1   d1    vdetf tail vdd sg13_hv_pmos w=1u l=20u   $ gm/id near 6, gm 0.38 us at 62 na
xmi2   vc    iset  tail vdd sg13_hv_pmos w=1u l=20u   $ as xmi1
xml1   d1    d1    vss vss sg13_hv_nmos w=2u l=10u    $ 20 um2, keeps the load mismatch small against the pair
xml2   vc    d1    vss vss sg13_hv_nmos w=2u l=10u    $ as xml1

* loop filter, returned to vs because the steering pair compares vc with vs
* the ripple pole at vc is rz against its own body capacitance, about 0.3 us, so vc carries no capacitor
* rz is one unit in ranges 1 and 4, two in range 2 and four in range 3, by shorting segments: range 3
* squegged with the range-1 damping, and four units in range 4 broke code 1
xrz    vc    rz1   vss rppd w=0.5u l=96u b=23     $ 1.2 mohm, proportional gain 0.31 at typical
xrz2   rz1   rz2   vss rppd w=0.5u l=96u b=23     $ copy of xrz, in for ranges 2 and 3
xrz3a  rz2   rz3   vss rppd w=0.5u l=96u b=23     $ copy of xrz, in for range 3
xrz3b  rz3   cz    vss rppd w=0.5u l=96u b=23     $ copy of xrz
xsrz2  rz1   r16   rz2  vss sg13_hv_nmos w=1u l=0.5u  $ minimum, a few kohm against 1.2 mohm
xsrz2b rz1   r4b   rz2  vss sg13_hv_nmos w=1u l=0.5u  $ minimum
xsrz3  rz2   r8    cz   vss sg13_hv_nmos w=1u l=0.5u  $ minimum
xsrz3b rz2   r4b   cz   vss sg13_hv_nmos w=1u l=0.5u  $ minimum
xcint  cz    vs    cap_cmim w=128u l=128u         $ 24.6 pf, zero at 5.5 khz

* preset, cint is shorted while en is low so that vc starts equal to vs
xspre  cz    enb   vs   vss sg13_hv_nmos w=1u l=0.5u   $ minimum, little charge on cint at release

* steering pair, tails and widths in the same 1 to 4 ratio put iba at a fifth of the
* full scale whenever vc equals vs, at every range and corner
xmm    imax  imax  vdd vdd sg13_hv_pmos w=60u l=4u ng=15  $ 15 unit fingers at 0.8 ua each
xmt1   s1    imax  vdd vdd sg13_hv_pmos w=4u l=4u          $ one unit, 0.8 ua
xmt2   s2    imax  vdd vdd sg13_hv_pmos w=16u l=4u ng=4    $ four units, 3.2 ua
xsmx   imax  ena   vdd vdd sg13_hv_pmos w=1u l=0.5u        $ minimum switch
xrdeg  s1    s2    vss rppd w=0.5u l=24u b=3               $ 50 kohm, sets the steering gain
xms1   dba   vc    s1   vdd sg13_hv_pmos w=4u l=1u         $ unit width, short for headroom at the clamp
xms2   vss   vs    s2   vdd sg13_hv_pmos w=16u l=1u ng=4   $ four units, the density of xms1

* one more unit into the diode in range 1 only, which lifts the preset iba there from a fifth of the
* full scale to about k = 1, so the kick of the hold release no longer decays before the integrator acts
xmx    sx    imax  vdd vdd sg13_hv_pmos w=4u l=4u          $ one unit, 0.8 ua, as xmt1
xsx    dba   r16   sx   vss sg13_hv_nmos w=1u l=0.5u        $ minimum switch

* iba copies to the inverter at twice the steered current, 8 ua full scale
xmo    dba   dba   vss vss sg13_hv_nmos w=8u l=4u     $ 32 um2 diode
xmo1   iba1  dba   vss vss sg13_hv_nmos w=16u l=4u    $ 64 um2 each, ib and ibn of the inverter match
xmo2   iba2  dba   vss vss sg13_hv_nmos w=16u l=4u    $ as xmo1
xsbo2  dba   enb   vss vss sg13_hv_nmos w=1u l=0.5u   $ minimum switch

* tail and steering sources parked at vss while disabled, which keeps both pairs off
xstail tail  enb   vss  vss sg13_hv_nmos w=1u l=0.5u
xss1   s1    enb   vss  vss sg13_hv_nmos w=1u l=0.5u
xss2   s2    enb   vss  vss sg13_hv_nmos w=1u l=0.5u

xw_tail tail vss cparasitic c=5f $ wire
xw_d1 d1 vss cparasitic c=5f $ wire
xw_vc vc vss cparasitic c=5f $ wire
xw_vdetf vdetf vss cparasitic c=5f $ wire
xw_cz cz vss cparasitic c=5f $ wire
xw_rz1 rz1 vss cparasitic c=2f $ wire
xw_rz2 rz2 vss cparasitic c=2f $ wire
xw_rz3 rz3 vss cparasitic c=2f $ wire
xw_vs vs vss cparasitic c=10f $ wire
xw_s1 s1 vss cparasitic c=5f $ wire
xw_s2 s2 vss cparasitic c=5f $ wire
xw_dba dba vss cparasitic c=5f $ wire
xw_sx sx vss cparasitic c=2f $ wire

.ends ota5t
