* class-ab output buffer, op = r (ip - in) on the two-node path, on = -r (ip - in) on the three-node path, r = 2, 4, 8, 16 by range

.subckt iout vdd vss vy ib p n op on r16 r8 r4 r16b r8b r4b ena enb

* loop bias from range groups of the ib diode, a quarter of iqo a branch
xmiba ib ib vdd vdd sg13_hv_pmos w=4u l=2u ng=4
xmbgna gnp ib vdd vdd sg13_hv_pmos w=1u l=2u
xmbgma gnn ib vdd vdd sg13_hv_pmos w=1u l=2u
xmbbna bn ib vdd vdd sg13_hv_pmos w=1u l=2u
xmibb ib ib_b vdd vdd sg13_hv_pmos w=4u l=2u ng=4
xmbgnb gnp ib_b vdd vdd sg13_hv_pmos w=1u l=2u
xmbgmb gnn ib_b vdd vdd sg13_hv_pmos w=1u l=2u
xmbbnb bn ib_b vdd vdd sg13_hv_pmos w=1u l=2u
xmibc ib ib_c vdd vdd sg13_hv_pmos w=8u l=2u ng=8
xmbgnc gnp ib_c vdd vdd sg13_hv_pmos w=2u l=2u ng=2
xmbgmc gnn ib_c vdd vdd sg13_hv_pmos w=2u l=2u ng=2
xmbbnc bn ib_c vdd vdd sg13_hv_pmos w=2u l=2u ng=2
xmibd ib ib_d vdd vdd sg13_hv_pmos w=16u l=2u ng=16
xmbgnd gnp ib_d vdd vdd sg13_hv_pmos w=4u l=2u ng=4
xmbgmd gnn ib_d vdd vdd sg13_hv_pmos w=4u l=2u ng=4
xmbbnd bn ib_d vdd vdd sg13_hv_pmos w=4u l=2u ng=4
xmbn  bn  bn  vss vss sg13_hv_nmos w=4u l=2u
xmbgp gpp bn  vss vss sg13_hv_nmos w=4u l=2u
xmbgq gpn bn  vss vss sg13_hv_nmos w=4u l=2u

* cascode gates from one ib unit, so their level does not follow the range
xmbvn vcn ib  vdd vdd sg13_hv_pmos w=4u l=2u ng=4
xmvcn vcn vcn vss vss sg13_hv_nmos w=0.5u l=40u
xmbvp vcp vcn vss vss sg13_hv_nmos w=0.5u l=40u
xmvcp vcp vcp vdd vdd sg13_hv_pmos w=0.5u l=16u

* translinear loops, followers at four times the loop devices
xmlnp gnp gnp vy  vss sg13_hv_nmos w=5u l=2u
xmlpp gpp gpp vy  vdd sg13_hv_pmos w=13.75u l=2u
xmfnp dt  gnp p   vss sg13_hv_nmos w=20u l=2u
xmfpp db  gpp p   vdd sg13_hv_pmos w=55u l=2u
xmlnn gnn gnn vy  vss sg13_hv_nmos w=5u l=2u
xmlpn gpn gpn vy  vdd sg13_hv_pmos w=13.75u l=2u
xmfnn xt  gnn n   vss sg13_hv_nmos w=20u l=2u
xmfpn xb  gpn n   vdd sg13_hv_pmos w=55u l=2u

* n crossing, top current of n into db
xmxta sxta xt vdd vdd sg13_hv_pmos w=0.5u l=3u
xcxta xt vcp sxta vdd sg13_hv_pmos w=1u l=0.5u
xmxtb sxtb xt_b vdd vdd sg13_hv_pmos w=0.5u l=3u
xcxtb xt vcp sxtb vdd sg13_hv_pmos w=1u l=0.5u
xmxtc sxtc xt_c vdd vdd sg13_hv_pmos w=1u l=3u ng=2
xcxtc xt vcp sxtc vdd sg13_hv_pmos w=2u l=0.5u ng=2
xmxtd sxtd xt_d vdd vdd sg13_hv_pmos w=2u l=3u ng=4
xcxtd xt vcp sxtd vdd sg13_hv_pmos w=4u l=0.5u ng=4
xmxtdba sxtdba xt vdd vdd sg13_hv_pmos w=0.5u l=3u
xcxtdba db vcp sxtdba vdd sg13_hv_pmos w=1u l=0.5u
xmxtdbb sxtdbb xt_b vdd vdd sg13_hv_pmos w=0.5u l=3u
xcxtdbb db vcp sxtdbb vdd sg13_hv_pmos w=1u l=0.5u
xmxtdbc sxtdbc xt_c vdd vdd sg13_hv_pmos w=1u l=3u ng=2
xcxtdbc db vcp sxtdbc vdd sg13_hv_pmos w=2u l=0.5u ng=2
xmxtdbd sxtdbd xt_d vdd vdd sg13_hv_pmos w=2u l=3u ng=4
xcxtdbd db vcp sxtdbd vdd sg13_hv_pmos w=4u l=0.5u ng=4
* n crossing, bottom current of n out of dt
xmxba sxba xb vss vss sg13_hv_nmos w=0.3u l=4.8u
xcxba xb vcn sxba vss sg13_hv_nmos w=0.5u l=0.5u
xmxbb sxbb xb_b vss vss sg13_hv_nmos w=0.3u l=4.8u
xcxbb xb vcn sxbb vss sg13_hv_nmos w=0.5u l=0.5u
xmxbc sxbc xb_c vss vss sg13_hv_nmos w=0.6u l=4.8u ng=2
xcxbc xb vcn sxbc vss sg13_hv_nmos w=1u l=0.5u ng=2
xmxbd sxbd xb_d vss vss sg13_hv_nmos w=1.2u l=4.8u ng=4
xcxbd xb vcn sxbd vss sg13_hv_nmos w=2u l=0.5u ng=4
xmxbdta sxbdta xb vss vss sg13_hv_nmos w=0.3u l=4.8u
xcxbdta dt vcn sxbdta vss sg13_hv_nmos w=0.5u l=0.5u
xmxbdtb sxbdtb xb_b vss vss sg13_hv_nmos w=0.3u l=4.8u
xcxbdtb dt vcn sxbdtb vss sg13_hv_nmos w=0.5u l=0.5u
xmxbdtc sxbdtc xb_c vss vss sg13_hv_nmos w=0.6u l=4.8u ng=2
xcxbdtc dt vcn sxbdtc vss sg13_hv_nmos w=1u l=0.5u ng=2
xmxbdtd sxbdtd xb_d vss vss sg13_hv_nmos w=1.2u l=4.8u ng=4
xcxbdtd dt vcn sxbdtd vss sg13_hv_nmos w=2u l=0.5u ng=4

* dt, top of p and crossed bottom of n
xmdta sdta dt vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcdta dt vcp sdta vdd sg13_hv_pmos w=2u l=1u
xmdtb sdtb dt_b vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcdtb dt vcp sdtb vdd sg13_hv_pmos w=2u l=1u
xmdtc sdtc dt_c vdd vdd sg13_hv_pmos w=4.4u l=6.6u ng=2
xcdtc dt vcp sdtc vdd sg13_hv_pmos w=4u l=1u ng=2
xmdtd sdtd dt_d vdd vdd sg13_hv_pmos w=8.8u l=6.6u ng=4
xcdtd dt vcp sdtd vdd sg13_hv_pmos w=8u l=1u ng=4
xmdtnt2a sdtnt2a dt vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcdtnt2a nt2 vcp sdtnt2a vdd sg13_hv_pmos w=2u l=1u
xmdtnt2b sdtnt2b dt_b vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcdtnt2b nt2 vcp sdtnt2b vdd sg13_hv_pmos w=2u l=1u
xmdtnt2c sdtnt2c dt_c vdd vdd sg13_hv_pmos w=4.4u l=6.6u ng=2
xcdtnt2c nt2 vcp sdtnt2c vdd sg13_hv_pmos w=4u l=1u ng=2
xmdtnt2d sdtnt2d dt_d vdd vdd sg13_hv_pmos w=8.8u l=6.6u ng=4
xcdtnt2d nt2 vcp sdtnt2d vdd sg13_hv_pmos w=8u l=1u ng=4
xmdtnt2la sdtnt2la dt vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcdtnt2la nt2l vcp sdtnt2la vdd sg13_hv_pmos w=2u l=1u
xmdtnt2lb sdtnt2lb dt_b vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcdtnt2lb nt2l vcp sdtnt2lb vdd sg13_hv_pmos w=2u l=1u
xmdtnt2lc sdtnt2lc dt_c vdd vdd sg13_hv_pmos w=4.4u l=6.6u ng=2
xcdtnt2lc nt2l vcp sdtnt2lc vdd sg13_hv_pmos w=4u l=1u ng=2
xmdtnt2ld sdtnt2ld dt_d vdd vdd sg13_hv_pmos w=8.8u l=6.6u ng=4
xcdtnt2ld nt2l vcp sdtnt2ld vdd sg13_hv_pmos w=8u l=1u ng=4
* db, bottom of p and crossed top of n
xmdba sdba db vss vss sg13_hv_nmos w=1.5u l=12u
xcdba db vcn sdba vss sg13_hv_nmos w=1u l=1u
xmdbb sdbb db_b vss vss sg13_hv_nmos w=1.5u l=12u
xcdbb db vcn sdbb vss sg13_hv_nmos w=1u l=1u
xmdbc sdbc db_c vss vss sg13_hv_nmos w=3u l=12u ng=2
xcdbc db vcn sdbc vss sg13_hv_nmos w=2u l=1u ng=2
xmdbd sdbd db_d vss vss sg13_hv_nmos w=6u l=12u ng=4
xcdbd db vcn sdbd vss sg13_hv_nmos w=4u l=1u ng=4
xmdbpb2a sdbpb2a db vss vss sg13_hv_nmos w=1.5u l=12u
xcdbpb2a pb2 vcn sdbpb2a vss sg13_hv_nmos w=1u l=1u
xmdbpb2b sdbpb2b db_b vss vss sg13_hv_nmos w=1.5u l=12u
xcdbpb2b pb2 vcn sdbpb2b vss sg13_hv_nmos w=1u l=1u
xmdbpb2c sdbpb2c db_c vss vss sg13_hv_nmos w=3u l=12u ng=2
xcdbpb2c pb2 vcn sdbpb2c vss sg13_hv_nmos w=2u l=1u ng=2
xmdbpb2d sdbpb2d db_d vss vss sg13_hv_nmos w=6u l=12u ng=4
xcdbpb2d pb2 vcn sdbpb2d vss sg13_hv_nmos w=4u l=1u ng=4
xmdbpb2la sdbpb2la db vss vss sg13_hv_nmos w=1.5u l=12u
xcdbpb2la pb2l vcn sdbpb2la vss sg13_hv_nmos w=1u l=1u
xmdbpb2lb sdbpb2lb db_b vss vss sg13_hv_nmos w=1.5u l=12u
xcdbpb2lb pb2l vcn sdbpb2lb vss sg13_hv_nmos w=1u l=1u
xmdbpb2lc sdbpb2lc db_c vss vss sg13_hv_nmos w=3u l=12u ng=2
xcdbpb2lc pb2l vcn sdbpb2lc vss sg13_hv_nmos w=2u l=1u ng=2
xmdbpb2ld sdbpb2ld db_d vss vss sg13_hv_nmos w=6u l=12u ng=4
xcdbpb2ld pb2l vcn sdbpb2ld vss sg13_hv_nmos w=4u l=1u ng=4

* two-node path diodes
xmnt2a snt2a nt2 vss vss sg13_hv_nmos w=1.5u l=12u
xcnt2a nt2 vcn snt2a vss sg13_hv_nmos w=1u l=1u
xmnt2b snt2b nt2_b vss vss sg13_hv_nmos w=1.5u l=12u
xcnt2b nt2 vcn snt2b vss sg13_hv_nmos w=1u l=1u
xmnt2c snt2c nt2_c vss vss sg13_hv_nmos w=3u l=12u ng=2
xcnt2c nt2 vcn snt2c vss sg13_hv_nmos w=2u l=1u ng=2
xmnt2d snt2d nt2_d vss vss sg13_hv_nmos w=6u l=12u ng=4
xcnt2d nt2 vcn snt2d vss sg13_hv_nmos w=4u l=1u ng=4
xmpb2a spb2a pb2 vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcpb2a pb2 vcp spb2a vdd sg13_hv_pmos w=2u l=1u
xmpb2b spb2b pb2_b vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcpb2b pb2 vcp spb2b vdd sg13_hv_pmos w=2u l=1u
xmpb2c spb2c pb2_c vdd vdd sg13_hv_pmos w=4.4u l=6.6u ng=2
xcpb2c pb2 vcp spb2c vdd sg13_hv_pmos w=4u l=1u ng=2
xmpb2d spb2d pb2_d vdd vdd sg13_hv_pmos w=8.8u l=6.6u ng=4
xcpb2d pb2 vcp spb2d vdd sg13_hv_pmos w=8u l=1u ng=4

* light stage of the three-node path
xmnt2la snt2la nt2l vss vss sg13_hv_nmos w=0.5u l=4u
xcnt2la nt2l vcn snt2la vss sg13_hv_nmos w=1u l=1u
xmnt2lb snt2lb nt2l_b vss vss sg13_hv_nmos w=0.5u l=4u
xcnt2lb nt2l vcn snt2lb vss sg13_hv_nmos w=1u l=1u
xmnt2lc snt2lc nt2l_c vss vss sg13_hv_nmos w=1u l=4u ng=2
xcnt2lc nt2l vcn snt2lc vss sg13_hv_nmos w=2u l=1u ng=2
xmnt2ld snt2ld nt2l_d vss vss sg13_hv_nmos w=2u l=4u ng=4
xcnt2ld nt2l vcn snt2ld vss sg13_hv_nmos w=4u l=1u ng=4
xmnt2lpt3a snt2lpt3a nt2l vss vss sg13_hv_nmos w=0.5u l=4u
xcnt2lpt3a pt3 vcn snt2lpt3a vss sg13_hv_nmos w=1u l=1u
xmnt2lpt3b snt2lpt3b nt2l_b vss vss sg13_hv_nmos w=0.5u l=4u
xcnt2lpt3b pt3 vcn snt2lpt3b vss sg13_hv_nmos w=1u l=1u
xmnt2lpt3c snt2lpt3c nt2l_c vss vss sg13_hv_nmos w=1u l=4u ng=2
xcnt2lpt3c pt3 vcn snt2lpt3c vss sg13_hv_nmos w=2u l=1u ng=2
xmnt2lpt3d snt2lpt3d nt2l_d vss vss sg13_hv_nmos w=2u l=4u ng=4
xcnt2lpt3d pt3 vcn snt2lpt3d vss sg13_hv_nmos w=4u l=1u ng=4
xmpb2la spb2la pb2l vdd vdd sg13_hv_pmos w=0.75u l=2.25u
xcpb2la pb2l vcp spb2la vdd sg13_hv_pmos w=2u l=1u
xmpb2lb spb2lb pb2l_b vdd vdd sg13_hv_pmos w=0.75u l=2.25u
xcpb2lb pb2l vcp spb2lb vdd sg13_hv_pmos w=2u l=1u
xmpb2lc spb2lc pb2l_c vdd vdd sg13_hv_pmos w=1.5u l=2.25u ng=2
xcpb2lc pb2l vcp spb2lc vdd sg13_hv_pmos w=4u l=1u ng=2
xmpb2ld spb2ld pb2l_d vdd vdd sg13_hv_pmos w=3u l=2.25u ng=4
xcpb2ld pb2l vcp spb2ld vdd sg13_hv_pmos w=8u l=1u ng=4
xmpb2lnb3a spb2lnb3a pb2l vdd vdd sg13_hv_pmos w=0.75u l=2.25u
xcpb2lnb3a nb3 vcp spb2lnb3a vdd sg13_hv_pmos w=2u l=1u
xmpb2lnb3b spb2lnb3b pb2l_b vdd vdd sg13_hv_pmos w=0.75u l=2.25u
xcpb2lnb3b nb3 vcp spb2lnb3b vdd sg13_hv_pmos w=2u l=1u
xmpb2lnb3c spb2lnb3c pb2l_c vdd vdd sg13_hv_pmos w=1.5u l=2.25u ng=2
xcpb2lnb3c nb3 vcp spb2lnb3c vdd sg13_hv_pmos w=4u l=1u ng=2
xmpb2lnb3d spb2lnb3d pb2l_d vdd vdd sg13_hv_pmos w=3u l=2.25u ng=4
xcpb2lnb3d nb3 vcp spb2lnb3d vdd sg13_hv_pmos w=8u l=1u ng=4

* three-node path diodes
xmpt3a spt3a pt3 vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcpt3a pt3 vcp spt3a vdd sg13_hv_pmos w=2u l=1u
xmpt3b spt3b pt3_b vdd vdd sg13_hv_pmos w=2.2u l=6.6u
xcpt3b pt3 vcp spt3b vdd sg13_hv_pmos w=2u l=1u
xmpt3c spt3c pt3_c vdd vdd sg13_hv_pmos w=4.4u l=6.6u ng=2
xcpt3c pt3 vcp spt3c vdd sg13_hv_pmos w=4u l=1u ng=2
xmpt3d spt3d pt3_d vdd vdd sg13_hv_pmos w=8.8u l=6.6u ng=4
xcpt3d pt3 vcp spt3d vdd sg13_hv_pmos w=8u l=1u ng=4
xmnb3a snb3a nb3 vss vss sg13_hv_nmos w=1.5u l=12u
xcnb3a nb3 vcn snb3a vss sg13_hv_nmos w=1u l=1u
xmnb3b snb3b nb3_b vss vss sg13_hv_nmos w=1.5u l=12u
xcnb3b nb3 vcn snb3b vss sg13_hv_nmos w=1u l=1u
xmnb3c snb3c nb3_c vss vss sg13_hv_nmos w=3u l=12u ng=2
xcnb3c nb3 vcn snb3c vss sg13_hv_nmos w=2u l=1u ng=2
xmnb3d snb3d nb3_d vss vss sg13_hv_nmos w=6u l=12u ng=4
xcnb3d nb3 vcn snb3d vss sg13_hv_nmos w=4u l=1u ng=4

* outputs, 16 units against 8, 4, 2 or 1 diode units
xmopp sopp pb2 vdd vdd sg13_hv_pmos w=35.2u l=6.6u ng=16
xcopp op vcp sopp vdd sg13_hv_pmos w=32u l=1u ng=16
xmopn sopn nt2 vss vss sg13_hv_nmos w=24u l=12u ng=16
xcopn op vcn sopn vss sg13_hv_nmos w=16u l=1u ng=16
xmonp sonp pt3 vdd vdd sg13_hv_pmos w=35.2u l=6.6u ng=16
xconp on vcp sonp vdd sg13_hv_pmos w=32u l=1u ng=16
xmonn sonn nb3 vss vss sg13_hv_nmos w=24u l=12u ng=16
xconn on vcn sonn vss sg13_hv_nmos w=16u l=1u ng=16

* range groups, gates off the diode node when unused
xribb ib r4b ib_b vdd sg13_hv_pmos w=1u l=0.5u
xoibb ib_b r4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xribc ib r8b ib_c vdd sg13_hv_pmos w=1u l=0.5u
xoibc ib_c r8 vdd vdd sg13_hv_pmos w=1u l=0.5u
xribd ib r16b ib_d vdd sg13_hv_pmos w=1u l=0.5u
xoibd ib_d r16 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrxtb xt r4b xt_b vdd sg13_hv_pmos w=1u l=0.5u
xoxtb xt_b r4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrxtc xt r8b xt_c vdd sg13_hv_pmos w=1u l=0.5u
xoxtc xt_c r8 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrxtd xt r16b xt_d vdd sg13_hv_pmos w=1u l=0.5u
xoxtd xt_d r16 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrxbb xb r4 xb_b vss sg13_hv_nmos w=1u l=0.5u
xoxbb xb_b r4b vss vss sg13_hv_nmos w=1u l=0.5u
xrxbc xb r8 xb_c vss sg13_hv_nmos w=1u l=0.5u
xoxbc xb_c r8b vss vss sg13_hv_nmos w=1u l=0.5u
xrxbd xb r16 xb_d vss sg13_hv_nmos w=1u l=0.5u
xoxbd xb_d r16b vss vss sg13_hv_nmos w=1u l=0.5u
xrdtb dt r4b dt_b vdd sg13_hv_pmos w=1u l=0.5u
xodtb dt_b r4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrdtc dt r8b dt_c vdd sg13_hv_pmos w=1u l=0.5u
xodtc dt_c r8 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrdtd dt r16b dt_d vdd sg13_hv_pmos w=1u l=0.5u
xodtd dt_d r16 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrdbb db r4 db_b vss sg13_hv_nmos w=1u l=0.5u
xodbb db_b r4b vss vss sg13_hv_nmos w=1u l=0.5u
xrdbc db r8 db_c vss sg13_hv_nmos w=1u l=0.5u
xodbc db_c r8b vss vss sg13_hv_nmos w=1u l=0.5u
xrdbd db r16 db_d vss sg13_hv_nmos w=1u l=0.5u
xodbd db_d r16b vss vss sg13_hv_nmos w=1u l=0.5u
xrnt2b nt2 r4 nt2_b vss sg13_hv_nmos w=1u l=0.5u
xont2b nt2_b r4b vss vss sg13_hv_nmos w=1u l=0.5u
xrnt2c nt2 r8 nt2_c vss sg13_hv_nmos w=1u l=0.5u
xont2c nt2_c r8b vss vss sg13_hv_nmos w=1u l=0.5u
xrnt2d nt2 r16 nt2_d vss sg13_hv_nmos w=1u l=0.5u
xont2d nt2_d r16b vss vss sg13_hv_nmos w=1u l=0.5u
xrpb2b pb2 r4b pb2_b vdd sg13_hv_pmos w=1u l=0.5u
xopb2b pb2_b r4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpb2c pb2 r8b pb2_c vdd sg13_hv_pmos w=1u l=0.5u
xopb2c pb2_c r8 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpb2d pb2 r16b pb2_d vdd sg13_hv_pmos w=1u l=0.5u
xopb2d pb2_d r16 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrnt2lb nt2l r4 nt2l_b vss sg13_hv_nmos w=1u l=0.5u
xont2lb nt2l_b r4b vss vss sg13_hv_nmos w=1u l=0.5u
xrnt2lc nt2l r8 nt2l_c vss sg13_hv_nmos w=1u l=0.5u
xont2lc nt2l_c r8b vss vss sg13_hv_nmos w=1u l=0.5u
xrnt2ld nt2l r16 nt2l_d vss sg13_hv_nmos w=1u l=0.5u
xont2ld nt2l_d r16b vss vss sg13_hv_nmos w=1u l=0.5u
xrpb2lb pb2l r4b pb2l_b vdd sg13_hv_pmos w=1u l=0.5u
xopb2lb pb2l_b r4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpb2lc pb2l r8b pb2l_c vdd sg13_hv_pmos w=1u l=0.5u
xopb2lc pb2l_c r8 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpb2ld pb2l r16b pb2l_d vdd sg13_hv_pmos w=1u l=0.5u
xopb2ld pb2l_d r16 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpt3b pt3 r4b pt3_b vdd sg13_hv_pmos w=1u l=0.5u
xopt3b pt3_b r4 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpt3c pt3 r8b pt3_c vdd sg13_hv_pmos w=1u l=0.5u
xopt3c pt3_c r8 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrpt3d pt3 r16b pt3_d vdd sg13_hv_pmos w=1u l=0.5u
xopt3d pt3_d r16 vdd vdd sg13_hv_pmos w=1u l=0.5u
xrnb3b nb3 r4 nb3_b vss sg13_hv_nmos w=1u l=0.5u
xonb3b nb3_b r4b vss vss sg13_hv_nmos w=1u l=0.5u
xrnb3c nb3 r8 nb3_c vss sg13_hv_nmos w=1u l=0.5u
xonb3c nb3_c r8b vss vss sg13_hv_nmos w=1u l=0.5u
xrnb3d nb3 r16 nb3_d vss sg13_hv_nmos w=1u l=0.5u
xonb3d nb3_d r16b vss vss sg13_hv_nmos w=1u l=0.5u

* parked while disabled
xsgnp gnp enb vss vss sg13_hv_nmos w=1u l=0.5u
xsgpp gpp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsgnn gnn enb vss vss sg13_hv_nmos w=1u l=0.5u
xsgpn gpn ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsib  ib  ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsbn  bn  enb vss vss sg13_hv_nmos w=1u l=0.5u
xsvcn vcn enb vss vss sg13_hv_nmos w=1u l=0.5u
xsvcp vcp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsp   p   enb vy  vss sg13_hv_nmos w=1u l=0.5u
xsn   n   enb vy  vss sg13_hv_nmos w=1u l=0.5u
xssxta sxta ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtb sxtb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtc sxtc ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtd sxtd ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtdba sxtdba ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtdbb sxtdbb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtdbc sxtdbc ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtdbd sxtdbd ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsxt xt ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxba sxba enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbb sxbb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbc sxbc enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbd sxbd enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbdta sxbdta enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbdtb sxbdtb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbdtc sxbdtc enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbdtd sxbdtd enb vss vss sg13_hv_nmos w=1u l=0.5u
xsxb xb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdta sdta ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtb sdtb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtc sdtc ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtd sdtd ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2a sdtnt2a ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2b sdtnt2b ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2c sdtnt2c ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2d sdtnt2d ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2la sdtnt2la ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2lb sdtnt2lb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2lc sdtnt2lc ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtnt2ld sdtnt2ld ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsdt dt ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdba sdba enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbb sdbb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbc sdbc enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbd sdbd enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2a sdbpb2a enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2b sdbpb2b enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2c sdbpb2c enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2d sdbpb2d enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2la sdbpb2la enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2lb sdbpb2lb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2lc sdbpb2lc enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbpb2ld sdbpb2ld enb vss vss sg13_hv_nmos w=1u l=0.5u
xsdb db enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2a snt2a enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2b snt2b enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2c snt2c enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2d snt2d enb vss vss sg13_hv_nmos w=1u l=0.5u
xsnt2 nt2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsspb2a spb2a ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2b spb2b ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2c spb2c ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2d spb2d ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xspb2 pb2 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssnt2la snt2la enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2lb snt2lb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2lc snt2lc enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2ld snt2ld enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2lpt3a snt2lpt3a enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2lpt3b snt2lpt3b enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2lpt3c snt2lpt3c enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnt2lpt3d snt2lpt3d enb vss vss sg13_hv_nmos w=1u l=0.5u
xsnt2l nt2l enb vss vss sg13_hv_nmos w=1u l=0.5u
xsspb2la spb2la ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2lb spb2lb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2lc spb2lc ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2ld spb2ld ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2lnb3a spb2lnb3a ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2lnb3b spb2lnb3b ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2lnb3c spb2lnb3c ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspb2lnb3d spb2lnb3d ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xspb2l pb2l ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspt3a spt3a ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspt3b spt3b ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspt3c spt3c ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspt3d spt3d ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xspt3 pt3 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssnb3a snb3a enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnb3b snb3b enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnb3c snb3c enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnb3d snb3d enb vss vss sg13_hv_nmos w=1u l=0.5u
xsnb3 nb3 enb vss vss sg13_hv_nmos w=1u l=0.5u
xssopp sopp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssonp sonp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssopn sopn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssonn sonn enb vss vss sg13_hv_nmos w=1u l=0.5u

* wire
xw1 dt vss cparasitic c=30f
xw2 db vss cparasitic c=30f
xw3 nt2 vss cparasitic c=30f
xw4 pb2 vss cparasitic c=30f
xw5 pt3 vss cparasitic c=30f
xw6 nb3 vss cparasitic c=30f
xw7 nt2l vss cparasitic c=10f
xw8 pb2l vss cparasitic c=10f
xw9 xt vss cparasitic c=10f
xw10 xb vss cparasitic c=10f
xw11 op vss cparasitic c=50f
xw12 on vss cparasitic c=50f
.ends iout
