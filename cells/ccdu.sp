* current-controlled current differencing unit

.subckt ccdu vdd vss vy ib ibn p n tnfp tnfn tpfp tpfn trcp trcn tap tan tbp tbn tcp tcn tdp tdn dsp dsn ldp ldn ena enb

* p-loop bias, ib pulled out by the dac
xmib   ib   ib   vdd vdd sg13_hv_pmos w=128u l=4u ng=4  $ 512 um2, the iq copies set rp and so the quadrature error
xmbp1  gnp  ib   vdd vdd sg13_hv_pmos w=128u l=4u ng=4
xmbp2  bnp  ib   vdd vdd sg13_hv_pmos w=128u l=4u ng=4
xmbn   bnp  bnp  vss vss sg13_hv_nmos w=128u l=4u ng=4  $ 512 um2 at the first build's w/l, low vdsat
xmbn1  gpp  bnp  vss vss sg13_hv_nmos w=128u l=4u ng=4  $ lowest vdsat, the loop stack is tightest at ss and -20 c

* p-terminal translinear loop
xmn1   gnp  gnp  vy  vss sg13_hv_nmos w=8u l=4u ng=2  $ near gm/id 9 at code 16, where rp stays linear over the swing
xmp1   gpp  gpp  vy  vy  sg13_hv_pmos w=40u l=4u ng=4  $ well on its source: at vdd the body effect took 0.55 v of the stack
xmn3   dtop gnp  p   vss sg13_hv_nmos w=8u l=4u ng=2
xmp4   dbot gpp  p   p   sg13_hv_pmos w=40u l=4u ng=4  $ well on the terminal; at vy the hd3 of the section rose tenfold

* n-loop bias
xmibn  ibn  ibn  vdd vdd sg13_hv_pmos w=128u l=4u ng=4
xmbp3  gnn  ibn  vdd vdd sg13_hv_pmos w=128u l=4u ng=4
xmbp4  bnn  ibn  vdd vdd sg13_hv_pmos w=128u l=4u ng=4
xmbn2  bnn  bnn  vss vss sg13_hv_nmos w=128u l=4u ng=4
xmbn3  gpn  bnn  vss vss sg13_hv_nmos w=128u l=4u ng=4

* n-terminal translinear loop, same devices as the p loop
xmn1n  gnn  gnn  vy  vss sg13_hv_nmos w=8u l=4u ng=2
xmp1n  gpn  gpn  vy  vy  sg13_hv_pmos w=40u l=4u ng=4
xmn3n  dtn  gnn  n   vss sg13_hv_nmos w=8u l=4u ng=2
xmp4n  dbn  gpn  n   n   sg13_hv_pmos w=40u l=4u ng=4

* cascode gates of the wide-swing mirrors
xmcbp  vcp  vcp  vdd vdd sg13_hv_pmos w=1.2u l=12u  $ weak diode sets every pmos mirror device near 0.4 v vds, 50 mv over vdsat at the code-31 peak
xmcbp1 vcp  bnn  vss vss sg13_hv_nmos w=32u l=1u ng=4
xmcbn  vcn  vcn  vss vss sg13_hv_nmos w=1u l=12u
xmcbn1 vcn  ibn  vdd vdd sg13_hv_pmos w=32u l=1u ng=4
* the cascode gates are high-impedance nodes shared by every tap, so they are held by capacitors
xcvcp  vcp  vdd  cap_cmim w=20u l=20u
xcvcn  vcn  vss  cap_cmim w=20u l=20u

* n path crosses to the opposite output diode through one more mirror
* this stage puts its lag on the section gain at w0, not on its phase
xmdtn  stn  dtn  vdd vdd sg13_hv_pmos w=12u l=4.5u ng=2  $ current density of the output diodes, so vcp fits both
xmctn  dtn  vcp  stn vdd sg13_hv_pmos w=4u l=1u
xmxp   sxp  dtn  vdd vdd sg13_hv_pmos w=12u l=4.5u ng=2
xmcxp  dbot vcp  sxp vdd sg13_hv_pmos w=4u l=1u
xmdbn  sbn  dbn  vss vss sg13_hv_nmos w=6u l=6u ng=2
xmcbn2 dbn  vcn  sbn vss sg13_hv_nmos w=2u l=1u
xmxn   sxn  dbn  vss vss sg13_hv_nmos w=6u l=6u ng=2
xmcxn  dtop vcn  sxn vss sg13_hv_nmos w=2u l=1u

* output diodes, cascoded so that every copy sees the diode's own vds
xmdt   sdt  dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4  $ twice the first build's width, 0.15 v less for the follower above it
xmcdt  dtop vcp  sdt vdd sg13_hv_pmos w=12u l=1u ng=2
xmdb   sdb  dbot vss vss sg13_hv_nmos w=12u l=4u ng=4  $ as xmdt, and its pole near 6 mhz at slow
xmcdb  dbot vcn  sdb vss sg13_hv_nmos w=6u l=1u

* taps, each a cascoded copy of both diodes
xmnfp  snfp dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4
xmcnfp tnfp vcp  snfp vdd sg13_hv_pmos w=12u l=1u ng=2
xmnfn  snfn dbot vss vss sg13_hv_nmos w=12u l=4u ng=4
xmcnfn tnfn vcn  snfn vss sg13_hv_nmos w=6u l=1u
xmpfp1 spfp1 dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4
xmcpp1 tpfp vcp  spfp1 vdd sg13_hv_pmos w=12u l=1u ng=2
xmpfn1 spfn1 dbot vss vss sg13_hv_nmos w=12u l=4u ng=4
xmcpn1 tpfn vcn  spfn1 vss sg13_hv_nmos w=6u l=1u
xmpfp2 spfp2 dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4
xmcpp2 tpfp vcp  spfp2 vdd sg13_hv_pmos w=12u l=1u ng=2
xmpfn2 spfn2 dbot vss vss sg13_hv_nmos w=12u l=4u ng=4
xmcpn2 tpfn vcn  spfn2 vss sg13_hv_nmos w=6u l=1u
xmrcp  srcp dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4
xmcrcp trcp vcp  srcp vdd sg13_hv_pmos w=12u l=1u ng=2
xmrcn  srcn dbot vss vss sg13_hv_nmos w=12u l=4u ng=4
xmcrcn trcn vcn  srcn vss sg13_hv_nmos w=6u l=1u

* direct taps a and b, each with a lag matched to a crossing
* the cascode is the common-gate stage, and gate area on its source sets the pole of the crossing diode of the other kind
xmap   sap  dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4
xmcap  tap  vcp  sap  vdd sg13_hv_pmos w=12u l=1u
xmlap  sap  vss  sap  vdd sg13_hv_pmos w=10u l=10u ng=2  $ inverted, trimmed so that the lag of c less a is near zero at code 31, typ
xman   san  dbot vss vss sg13_hv_nmos w=12u l=4u ng=4
xmcan  tan  vcn  san  vss sg13_hv_nmos w=6u l=1u
xmlan  san  vdd  san  vss sg13_hv_nmos w=13.3u l=10u ng=2  $ gate to vdd, since only that keeps it inverted near 0.6 v
xmbp   sbp  dtop vdd vdd sg13_hv_pmos w=24u l=3u ng=4
xmcbp2 tbp  vcp  sbp  vdd sg13_hv_pmos w=12u l=1u
xmlbp  sbp  vss  sbp  vdd sg13_hv_pmos w=10u l=10u ng=2
xmbn4  sbn4 dbot vss vss sg13_hv_nmos w=12u l=4u ng=4
xmcbn4 tbn  vcn  sbn4 vss sg13_hv_nmos w=6u l=1u
xmlbn  sbn4 vdd  sbn4 vss sg13_hv_nmos w=13.3u l=10u ng=2

* crossed tap c: the top current sinks at tcn, the bottom current sources at tcp
* first-stage copies and crossing diodes run at half the tap's current, the output copies are two units
* the nmos crossing diode is not cascoded: at vcn its cascode would sit in triode
xmcp5  scp  dtop vdd vdd sg13_hv_pmos w=12u l=3u ng=2
xmccp  dcn  vcp  scp  vdd sg13_hv_pmos w=6u l=1u
xmdcn  dcn  dcn  vss vss sg13_hv_nmos w=2.5u l=5u ng=2  $ gm/id 4.9, pole 23 mhz at code 16, pair 1.2 %
xmxcn  sxcn dcn  vss vss sg13_hv_nmos w=5.04u l=5u ng=4  $ fingers of 1.26 um against the diode's 1.25 um, 0.8 % over for the diode's 0.36 v higher vds
xmcxcn tcn  vcn  sxcn vss sg13_hv_nmos w=6u l=1u
xmcn5  scn  dbot vss vss sg13_hv_nmos w=6u l=4u ng=2  $ two of the diode's four 3 um fingers, so the half holds in the drawn core too
xmccn  dcp  vcn  scn  vss sg13_hv_nmos w=3u l=1u
xmdcp  sdcp dcp  vdd vdd sg13_hv_pmos w=7.3u l=2.2u ng=2  $ gm/id 6.6 for 70 mv of headroom at ss, -20 c, pole 23 mhz at code 16, pair 0.9 %
xmcdcp dcp  vcp  sdcp vdd sg13_hv_pmos w=6u l=1u
xmxcp  sxcp dcp  vdd vdd sg13_hv_pmos w=14.6u l=2.2u ng=4
xmcxcp tcp  vcp  sxcp vdd sg13_hv_pmos w=12u l=1u ng=2

* crossed tap d, as c with its crossing on dsp and dsn
* parked with dsp and tdp at vss and dsn and tdn at vdd, it carries no current
xmdp5  sdp  dtop vdd vdd sg13_hv_pmos w=12u l=3u ng=2
xmcdp  ddn  vcp  sdp  vdd sg13_hv_pmos w=6u l=1u
xmddn  ddn  ddn  dsn  vss sg13_hv_nmos w=2.5u l=5u ng=2
xmxdn  sxdn ddn  dsn  vss sg13_hv_nmos w=5.04u l=5u ng=4
xmcxdn tdn  vcn  sxdn vss sg13_hv_nmos w=6u l=1u
xmdn5  sdn  dbot vss vss sg13_hv_nmos w=6u l=4u ng=2
xmcdn  ddp  vcn  sdn  vss sg13_hv_nmos w=3u l=1u
xmddp  sddp ddp  dsp  vdd sg13_hv_pmos w=7.3u l=2.2u ng=2
xmcddp ddp  vcp  sddp vdd sg13_hv_pmos w=6u l=1u
xmxdp  sxdp ddp  dsp  vdd sg13_hv_pmos w=14.6u l=2.2u ng=4
xmcxdp tdp  vcp  sxdp vdd sg13_hv_pmos w=12u l=1u ng=2

* line dummies, parked in apf1 and off elsewhere, so that apf1's lines see the load of apf2's parked taps
xmldp  ldp  dtop ldp  vdd sg13_hv_pmos w=18u l=3u ng=2  $ 0.75 of a tap, from the lag of apf2's tap a against apf1's
xmldn  ldn  dbot ldn  vss sg13_hv_nmos w=9u l=4u ng=2

* followers and mirrors parked off while disabled, so the held capacitor nodes see no load
xsgnp  gnp  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsgpp  gpp  enb  vy  vss sg13_hv_nmos w=1u l=0.5u
xsgnn  gnn  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsgpn  gpn  enb  vy  vss sg13_hv_nmos w=1u l=0.5u
xsdt   dtop ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsdtn  dtn  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsvcp  vcp  ena  vdd vdd sg13_hv_pmos w=1u l=0.5u
xsdb   dbot enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsdbn  dbn  enb  vss vss sg13_hv_nmos w=1u l=0.5u
xsvcn  vcn  enb  vss vss sg13_hv_nmos w=1u l=0.5u

* middle nodes of the cascoded mirrors, bias inputs and terminals, parked while disabled
* the mirror and its cascode are both off then, so without these the nodes float
xssdt sdt ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssnfp snfp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspfp1 spfp1 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsspfp2 spfp2 ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssrcp srcp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssap sap ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssbp sbp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsscp scp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsstn stn ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxp sxp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsdcp dcp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdcp sdcp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssxcp sxcp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdp sdp ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xssdb sdb enb vss vss sg13_hv_nmos w=1u l=0.5u
xssnfn snfn enb vss vss sg13_hv_nmos w=1u l=0.5u
xsspfn1 spfn1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsspfn2 spfn2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xssrcn srcn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssan san enb vss vss sg13_hv_nmos w=1u l=0.5u
xssbn4 sbn4 enb vss vss sg13_hv_nmos w=1u l=0.5u
xsscn scn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssbn sbn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxn sxn enb vss vss sg13_hv_nmos w=1u l=0.5u
xsdcn dcn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssxcn sxcn enb vss vss sg13_hv_nmos w=1u l=0.5u
xssdn sdn enb vss vss sg13_hv_nmos w=1u l=0.5u
xsib   ib   ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsibn  ibn  ena vdd vdd sg13_hv_pmos w=1u l=0.5u
xsbnp  bnp  enb vss vss sg13_hv_nmos w=1u l=0.5u
xsbnn  bnn  enb vss vss sg13_hv_nmos w=1u l=0.5u
xsp    p    enb vy  vss sg13_hv_nmos w=1u l=0.5u
xsn    n    enb vy  vss sg13_hv_nmos w=1u l=0.5u

* tap d's crossing nodes go to its own rails, so that no switch conducts in a parked instance
xsddp ddp ena dsp vdd sg13_hv_pmos w=1u l=0.5u
xssddp sddp ena dsp vdd sg13_hv_pmos w=1u l=0.5u
xssxdp sxdp ena dsp vdd sg13_hv_pmos w=1u l=0.5u
xsddn ddn enb dsn vss sg13_hv_nmos w=1u l=0.5u
xssxdn sxdn enb dsn vss sg13_hv_nmos w=1u l=0.5u

.ends ccdu
