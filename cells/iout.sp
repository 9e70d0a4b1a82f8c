* class-ab output stage of one pin: current into out = r x current into in, r = 2.5, 5, 10, 20 by range

.subckt iout vdd vss vy ib in out r16 r8 r4 r16b r8b r4b ena enb

* loop bias, half of ib
xmib   ib   ib   vdd vdd sg13_hv_pmos w=4u l=4u ng=2
xmbp   gn   ib   vdd vdd sg13_hv_pmos w=2u l=4u
xmbq   bn   ib   vdd vdd sg13_hv_pmos w=2u l=4u
xmbn   bn   bn   vss vss sg13_hv_nmos w=2u l=4u
xmbs   gp   bn   vss vss sg13_hv_nmos w=2u l=4u

* translinear input loop, 4.8 to 1 from the loop devices to the followers
* the nmos loop device runs at four times the density of its follower and the pmos loop device at a third
* of its follower's, so that the input node sits about 80 mv above vy; at vy the pmos follower leaves
* saturation on its leg diode at ss, 3.0 v and 85 c
xmln   gn   gn   vy  vss sg13_hv_nmos w=0.75u l=2u
xmlp   gp   gp   vy  vy  sg13_hv_pmos w=18u l=2u
xmfn   top  gn   in  vss sg13_hv_nmos w=14.4u l=2u ng=6  $ gm/id 12 at 6 ua, room for the leg diodes
xmfp   bot  gp   in  in  sg13_hv_pmos w=28.8u l=2u ng=6  $ gm/id 10, well on the input node

* top leg diode, 1 fixed unit and groups of 1, 2 and 4 joined by range
* a group that is off has its gates held at vdd, off the diode node
* unit 1.6/5: gm/id 4.8, 0.77 % of current a unit, pole near 6 mhz with 20 output units at range 1
xdt0   top  top  vdd vdd sg13_hv_pmos w=1.6u l=5u
xdt1   top  gt1  vdd vdd sg13_hv_pmos w=1.6u l=5u
xdt2   top  gt2  vdd vdd sg13_hv_pmos w=3.2u l=5u ng=2
xdt3   top  gt3  vdd vdd sg13_hv_pmos w=6.4u l=5u ng=4
xst1n  top  r4   gt1 vss sg13_hv_nmos w=1u l=0.5u
xst1p  top  r4b  gt1 vdd sg13_hv_pmos w=2u l=0.5u
xst1o  gt1  r4   vdd vdd sg13_hv_pmos w=1u l=0.5u
xst2n  top  r8   gt2 vss sg13_hv_nmos w=1u l=0.5u
xst2p  top  r8b  gt2 vdd sg13_hv_pmos w=2u l=0.5u
xst2o  gt2  r8   vdd vdd sg13_hv_pmos w=1u l=0.5u
xst3n  top  r16  gt3 vss sg13_hv_nmos w=1u l=0.5u
xst3p  top  r16b gt3 vdd sg13_hv_pmos w=2u l=0.5u
xst3o  gt3  r16  vdd vdd sg13_hv_pmos w=1u l=0.5u

* bottom leg diode, as the top
* unit 0.8/8: gm/id 4.8, 1.3 % a unit; gm/id 4 would lift the diode 0.15 v, which the pmos follower lacks
xdb0   bot  bot  vss vss sg13_hv_nmos w=0.8u l=8u
xdb1   bot  gb1  vss vss sg13_hv_nmos w=0.8u l=8u
xdb2   bot  gb2  vss vss sg13_hv_nmos w=1.6u l=8u ng=2
xdb3   bot  gb3  vss vss sg13_hv_nmos w=3.2u l=8u ng=4
xsb1n  bot  r4   gb1 vss sg13_hv_nmos w=1u l=0.5u
xsb1p  bot  r4b  gb1 vdd sg13_hv_pmos w=2u l=0.5u
xsb1o  gb1  r4b  vss vss sg13_hv_nmos w=1u l=0.5u
xsb2n  bot  r8   gb2 vss sg13_hv_nmos w=1u l=0.5u
xsb2p  bot  r8b  gb2 vdd sg13_hv_pmos w=2u l=0.5u
xsb2o  gb2  r8b  vss vss sg13_hv_nmos w=1u l=0.5u
xsb3n  bot  r16  gb3 vss sg13_hv_nmos w=1u l=0.5u
xsb3p  bot  r16b gb3 vdd sg13_hv_pmos w=2u l=0.5u
xsb3o  gb3  r16b vss vss sg13_hv_nmos w=1u l=0.5u

* output banks, 20 units each
* not cascoded: the pin sits within 0.2 v of vdd/2 and the units are long
xmot   out  top  vdd vdd sg13_hv_pmos w=32u l=5u ng=20
xmob   out  bot  vss vss sg13_hv_nmos w=16u l=8u ng=20

* parked while disabled, the pin is left alone
xsib   ib   ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsgn   gn   enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsgp   gp   enb  vy  vss sg13_hv_nmos w=1u l=0.5u
xsbn   bn   enb  vss vss sg13_hv_nmos w=1u l=0.5u
xstop  top  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsbot  bot  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsin   in   enb  vy  vss sg13_hv_nmos w=1u l=0.5u

* wire
xw1 top vss cparasitic c=30f
xw2 bot vss cparasitic c=30f
xw3 out vss cparasitic c=50f
.ends iout
