* class-ab output buffer, op = r (ip - in), on = -r (ip - in), r = 2, 4, 8, 16 by range

.subckt iout vdd vss vy ib p n op on r16 r8 r4 r16b r8b r4b ena enb

* loop bias from ib
xmib   ib   ib   vdd vdd sg13_hv_pmos w=32u l=1u
xmbp1  gnp  ib   vdd vdd sg13_hv_pmos w=32u l=1u
xmbp2  bn   ib   vdd vdd sg13_hv_pmos w=32u l=1u
xmbn   bn   bn   vss vss sg13_hv_nmos w=16u l=2u
xmbn1  gpp  bn   vss vss sg13_hv_nmos w=16u l=2u
xmbp3  gnn  ib   vdd vdd sg13_hv_pmos w=32u l=1u
xmbn2  gpn  bn   vss vss sg13_hv_nmos w=16u l=2u

* translinear loops, each terminal drives a direct and a crossed follower pair at half the loop current
* pmos wells on their own sources, as in the ccdu, for headroom at vy near 0.46 vdd
xmn1   gnp  gnp  vy  vss sg13_hv_nmos w=20u l=2u
xmp1   gpp  gpp  vy  vy  sg13_hv_pmos w=55u l=2u
xmn1n  gnn  gnn  vy  vss sg13_hv_nmos w=20u l=2u
xmp1n  gpn  gpn  vy  vy  sg13_hv_pmos w=55u l=2u
xmnpa  dta  gnp  p   vss sg13_hv_nmos w=10u l=2u
xmppa  dba  gpp  p   p   sg13_hv_pmos w=27.5u l=2u
xmnpb  xtp  gnp  p   vss sg13_hv_nmos w=10u l=2u
xmppb  xbp  gpp  p   p   sg13_hv_pmos w=27.5u l=2u
xmnna  xtn  gnn  n   vss sg13_hv_nmos w=10u l=2u
xmpna  xbn  gpn  n   n   sg13_hv_pmos w=27.5u l=2u
xmnnb  dtb  gnn  n   vss sg13_hv_nmos w=10u l=2u
xmpnb  dbb  gpn  n   n   sg13_hv_pmos w=27.5u l=2u

* crossing mirrors at the density of the diode units, cascoded like them
* short, because their lag is the phase error between op and on
xmxtp  sxtp xtp  vdd vdd sg13_hv_pmos w=12u l=1u
xmcxtp xtp  vcp  sxtp vdd sg13_hv_pmos w=6u l=1u
xmxtp1 sxtp1 xtp vdd vdd sg13_hv_pmos w=12u l=1u
xmcxt1 dbb  vcp  sxtp1 vdd sg13_hv_pmos w=6u l=1u
xmxbp  sxbp xbp  vss vss sg13_hv_nmos w=6u l=1u
xmcxbp xbp  vcn  sxbp vss sg13_hv_nmos w=3u l=1u
xmxbp1 sxbp1 xbp vss vss sg13_hv_nmos w=6u l=1u
xmcxb1 dtb  vcn  sxbp1 vss sg13_hv_nmos w=3u l=1u
xmxtn  sxtn xtn  vdd vdd sg13_hv_pmos w=12u l=1u
xmcxtn xtn  vcp  sxtn vdd sg13_hv_pmos w=6u l=1u
xmxtn1 sxtn1 xtn vdd vdd sg13_hv_pmos w=12u l=1u
xmcxt2 dba  vcp  sxtn1 vdd sg13_hv_pmos w=6u l=1u
xmxbn  sxbn xbn  vss vss sg13_hv_nmos w=6u l=1u
xmcxbn xbn  vcn  sxbn vss sg13_hv_nmos w=3u l=1u
xmxbn1 sxbn1 xbn vss vss sg13_hv_nmos w=6u l=1u
xmcxb2 dta  vcn  sxbn1 vss sg13_hv_nmos w=3u l=1u

* diodes of set a (-z) and set b (+z): one fixed unit plus 1, 2 and 4 units enabled by r4, r8 and r16
* the range switches sit below the diode cascode, so their drop never reaches an output
xdta0 sdta dta vdd vdd sg13_hv_pmos w=6u l=2u
xdta1 udta1 dta vdd vdd sg13_hv_pmos w=6u l=2u
xsdta1 udta1 r4b sdta vdd sg13_hv_pmos w=2u l=0.4u
xdta2 udta2 dta vdd vdd sg13_hv_pmos w=12u l=2u ng=2
xsdta2 udta2 r8b sdta vdd sg13_hv_pmos w=4u l=0.4u
xdta3 udta3 dta vdd vdd sg13_hv_pmos w=24u l=2u ng=4
xsdta3 udta3 r16b sdta vdd sg13_hv_pmos w=8u l=0.4u
xcdta dta vcp sdta vdd sg13_hv_pmos w=6u l=1u
xdba0 sdba dba vss vss sg13_hv_nmos w=3u l=2u
xdba1 udba1 dba vss vss sg13_hv_nmos w=3u l=2u
xsdba1 udba1 r4 sdba vss sg13_hv_nmos w=2u l=0.45u
xdba2 udba2 dba vss vss sg13_hv_nmos w=6u l=2u ng=2
xsdba2 udba2 r8 sdba vss sg13_hv_nmos w=4u l=0.45u
xdba3 udba3 dba vss vss sg13_hv_nmos w=12u l=2u ng=4
xsdba3 udba3 r16 sdba vss sg13_hv_nmos w=8u l=0.45u
xcdba dba vcn sdba vss sg13_hv_nmos w=3u l=1u
xdtb0 sdtb dtb vdd vdd sg13_hv_pmos w=6u l=2u
xdtb1 udtb1 dtb vdd vdd sg13_hv_pmos w=6u l=2u
xsdtb1 udtb1 r4b sdtb vdd sg13_hv_pmos w=2u l=0.4u
xdtb2 udtb2 dtb vdd vdd sg13_hv_pmos w=12u l=2u ng=2
xsdtb2 udtb2 r8b sdtb vdd sg13_hv_pmos w=4u l=0.4u
xdtb3 udtb3 dtb vdd vdd sg13_hv_pmos w=24u l=2u ng=4
xsdtb3 udtb3 r16b sdtb vdd sg13_hv_pmos w=8u l=0.4u
xcdtb dtb vcp sdtb vdd sg13_hv_pmos w=6u l=1u
xdbb0 sdbb dbb vss vss sg13_hv_nmos w=3u l=2u
xdbb1 udbb1 dbb vss vss sg13_hv_nmos w=3u l=2u
xsdbb1 udbb1 r4 sdbb vss sg13_hv_nmos w=2u l=0.45u
xdbb2 udbb2 dbb vss vss sg13_hv_nmos w=6u l=2u ng=2
xsdbb2 udbb2 r8 sdbb vss sg13_hv_nmos w=4u l=0.45u
xdbb3 udbb3 dbb vss vss sg13_hv_nmos w=12u l=2u ng=4
xsdbb3 udbb3 r16 sdbb vss sg13_hv_nmos w=8u l=0.45u
xcdbb dbb vcn sdbb vss sg13_hv_nmos w=3u l=1u

* outputs, 32 cascoded units against 8 diode units at range 1
xmopt sopt dtb vdd vdd sg13_hv_pmos w=192u l=2u ng=32
xmcopt op  vcp sopt vdd sg13_hv_pmos w=48u l=1u
xmopb sopb dbb vss vss sg13_hv_nmos w=96u l=2u ng=32
xmcopb op  vcn sopb vss sg13_hv_nmos w=24u l=1u
xmont sont dta vdd vdd sg13_hv_pmos w=192u l=2u ng=32
xmcont on  vcp sont vdd sg13_hv_pmos w=48u l=1u
xmonb sonb dba vss vss sg13_hv_nmos w=96u l=2u ng=32
xmconb on  vcn sonb vss sg13_hv_nmos w=24u l=1u

* cascode gates
xmcbp vcp  vcp  vdd vdd sg13_hv_pmos w=1u l=3u  $ weak diode, every mirror unit near 0.2 v vds
xmcbp1 vcp bn   vss vss sg13_hv_nmos w=16u l=2u
xmcbn vcn  vcn  vss vss sg13_hv_nmos w=1u l=6u
xmcbn1 vcn ib   vdd vdd sg13_hv_pmos w=32u l=1u

* followers and mirrors parked off while disabled
xsgnp  gnp  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsgpp  gpp  enb  vy  vss sg13_hv_nmos w=1u l=0.5u
xsgnn  gnn  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsgpn  gpn  enb  vy  vss sg13_hv_nmos w=1u l=0.5u
xsdta  dta  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsdtb  dtb  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsxtp  xtp  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsxtn  xtn  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsvcp  vcp  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsdba  dba  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsdbb  dbb  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsxbp  xbp  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsxbn  xbn  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsvcn  vcn  enb  vss vss sg13_hv_nmos w=1u l=0.5u

* middle nodes, bias input and terminals, parked while disabled; the pins are left alone, since
* they drive 1 kohm to vdd/2
xssdta sdta ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdtb sdtb ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsudta1 udta1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsudta2 udta2 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsudta3 udta3 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsudtb1 udtb1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsudtb2 udtb2 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsudtb3 udtb3 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtp sxtp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtp1 sxtp1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtn sxtn ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxtn1 sxtn1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssopt sopt ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssont sont ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdba sdba enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdbb sdbb enb vss vss sg13_hv_nmos w=1u l=0.5u
xsudba1 udba1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsudba2 udba2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsudba3 udba3 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsudbb1 udbb1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsudbb2 udbb2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsudbb3 udbb3 enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbp sxbp enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbp1 sxbp1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbn sxbn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxbn1 sxbn1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xssopb sopb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssonb sonb enb vss vss sg13_hv_nmos w=1u l=0.5u
xsbn bn enb vss vss sg13_hv_nmos w=1u l=0.5u
xsib   ib   ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsp    p    enb vy  vss sg13_hv_nmos w=1u l=0.5u
xsn    n    enb vy  vss sg13_hv_nmos w=1u l=0.5u

* wire
xw1 dta vss cparasitic c=30f
xw2 dba vss cparasitic c=30f
xw3 dtb vss cparasitic c=30f
xw4 dbb vss cparasitic c=30f
xw5 op  vss cparasitic c=50f
xw6 on  vss cparasitic c=50f
.ends iout
