* follower headroom at the code-31 peak: vds less vdsat of each follower with the p terminal at its peak currents
* suffix 0 is 7.1 ua into p, suffix 1 is 7.1 ua out of it; psp reports vds of a pmos as positive
.include ../../cells/ccdu.sp
.param ipeak = 0
vsup vdd 0 {vdd}
* vy as the bias cell makes it, 0.455 vdd at typ
.param vyfrac = 0.455
vyr vy 0 {vyfrac * vdd}
iib ib 0 9.69u
iibn ibn 0 2.5u
iin 0 p {ipeak}
vn n 0 {vyfrac * vdd}
xd vdd 0 vy ib ibn p n t1 t1 t2 t2 t3 t3 t4 t4 t5 t5 t6 t6 t7 t7 vdd 0 vdd 0 vdd 0 ccdu
vt1 t1 0 {vdd / 2}
vt2 t2 0 {vdd / 2}
vt3 t3 0 {vdd / 2}
vt4 t4 0 {vdd / 2}
vt5 t5 0 {vdd / 2}
vt6 t6 0 {vdd / 2}
vt7 t7 0 {vdd / 2}

.control
set num_threads=1
let side = 0
foreach current 7.1u -7.1u
  alterparam ipeak = $current
  reset
  op
  let mn3 = @n.xd.xmn3.nsg13_hv_nmos[vds] - @n.xd.xmn3.nsg13_hv_nmos[vdss]
  let mp4 = @n.xd.xmp4.nsg13_hv_pmos[vds] - @n.xd.xmp4.nsg13_hv_pmos[vdss]
  let sink = @n.xd.xmbn1.nsg13_hv_nmos[vds] - @n.xd.xmbn1.nsg13_hv_nmos[vdss]
  let source = @n.xd.xmbp1.nsg13_hv_pmos[vds] - @n.xd.xmbp1.nsg13_hv_pmos[vdss]
  echo "margin_nfollower_$&side = $&mn3"
  echo "margin_pfollower_$&side = $&mp4"
  echo "margin_psink_$&side = $&sink"
  echo "margin_psource_$&side = $&source"

  * crossings, their first-stage copies and the direct taps' pole stages
  let m_dcn = @n.xd.xmdcn.nsg13_hv_nmos[vds] - @n.xd.xmdcn.nsg13_hv_nmos[vdss]
  echo "margin_dcn_$&side = $&m_dcn"
  let m_xcn = @n.xd.xmxcn.nsg13_hv_nmos[vds] - @n.xd.xmxcn.nsg13_hv_nmos[vdss]
  echo "margin_xcn_$&side = $&m_xcn"
  let m_cxcn = @n.xd.xmcxcn.nsg13_hv_nmos[vds] - @n.xd.xmcxcn.nsg13_hv_nmos[vdss]
  echo "margin_cxcn_$&side = $&m_cxcn"
  let m_cn5 = @n.xd.xmcn5.nsg13_hv_nmos[vds] - @n.xd.xmcn5.nsg13_hv_nmos[vdss]
  echo "margin_cn5_$&side = $&m_cn5"
  let m_ccn = @n.xd.xmccn.nsg13_hv_nmos[vds] - @n.xd.xmccn.nsg13_hv_nmos[vdss]
  echo "margin_ccn_$&side = $&m_ccn"
  let m_ddn = @n.xd.xmddn.nsg13_hv_nmos[vds] - @n.xd.xmddn.nsg13_hv_nmos[vdss]
  echo "margin_ddn_$&side = $&m_ddn"
  let m_xdn = @n.xd.xmxdn.nsg13_hv_nmos[vds] - @n.xd.xmxdn.nsg13_hv_nmos[vdss]
  echo "margin_xdn_$&side = $&m_xdn"
  let m_cxdn = @n.xd.xmcxdn.nsg13_hv_nmos[vds] - @n.xd.xmcxdn.nsg13_hv_nmos[vdss]
  echo "margin_cxdn_$&side = $&m_cxdn"
  let m_dn5 = @n.xd.xmdn5.nsg13_hv_nmos[vds] - @n.xd.xmdn5.nsg13_hv_nmos[vdss]
  echo "margin_dn5_$&side = $&m_dn5"
  let m_cdn = @n.xd.xmcdn.nsg13_hv_nmos[vds] - @n.xd.xmcdn.nsg13_hv_nmos[vdss]
  echo "margin_cdn_$&side = $&m_cdn"
  let m_can = @n.xd.xmcan.nsg13_hv_nmos[vds] - @n.xd.xmcan.nsg13_hv_nmos[vdss]
  echo "margin_can_$&side = $&m_can"
  let m_cbn4 = @n.xd.xmcbn4.nsg13_hv_nmos[vds] - @n.xd.xmcbn4.nsg13_hv_nmos[vdss]
  echo "margin_cbn4_$&side = $&m_cbn4"
  let m_dcp = @n.xd.xmdcp.nsg13_hv_pmos[vds] - @n.xd.xmdcp.nsg13_hv_pmos[vdss]
  echo "margin_dcp_$&side = $&m_dcp"
  let m_cdcp = @n.xd.xmcdcp.nsg13_hv_pmos[vds] - @n.xd.xmcdcp.nsg13_hv_pmos[vdss]
  echo "margin_cdcp_$&side = $&m_cdcp"
  let m_xcp = @n.xd.xmxcp.nsg13_hv_pmos[vds] - @n.xd.xmxcp.nsg13_hv_pmos[vdss]
  echo "margin_xcp_$&side = $&m_xcp"
  let m_cxcp = @n.xd.xmcxcp.nsg13_hv_pmos[vds] - @n.xd.xmcxcp.nsg13_hv_pmos[vdss]
  echo "margin_cxcp_$&side = $&m_cxcp"
  let m_cp5 = @n.xd.xmcp5.nsg13_hv_pmos[vds] - @n.xd.xmcp5.nsg13_hv_pmos[vdss]
  echo "margin_cp5_$&side = $&m_cp5"
  let m_ccp = @n.xd.xmccp.nsg13_hv_pmos[vds] - @n.xd.xmccp.nsg13_hv_pmos[vdss]
  echo "margin_ccp_$&side = $&m_ccp"
  let m_ddp = @n.xd.xmddp.nsg13_hv_pmos[vds] - @n.xd.xmddp.nsg13_hv_pmos[vdss]
  echo "margin_ddp_$&side = $&m_ddp"
  let m_cddp = @n.xd.xmcddp.nsg13_hv_pmos[vds] - @n.xd.xmcddp.nsg13_hv_pmos[vdss]
  echo "margin_cddp_$&side = $&m_cddp"
  let m_xdp = @n.xd.xmxdp.nsg13_hv_pmos[vds] - @n.xd.xmxdp.nsg13_hv_pmos[vdss]
  echo "margin_xdp_$&side = $&m_xdp"
  let m_cxdp = @n.xd.xmcxdp.nsg13_hv_pmos[vds] - @n.xd.xmcxdp.nsg13_hv_pmos[vdss]
  echo "margin_cxdp_$&side = $&m_cxdp"
  let m_dp5 = @n.xd.xmdp5.nsg13_hv_pmos[vds] - @n.xd.xmdp5.nsg13_hv_pmos[vdss]
  echo "margin_dp5_$&side = $&m_dp5"
  let m_cdp = @n.xd.xmcdp.nsg13_hv_pmos[vds] - @n.xd.xmcdp.nsg13_hv_pmos[vdss]
  echo "margin_cdp_$&side = $&m_cdp"
  let m_cdt = @n.xd.xmcdt.nsg13_hv_pmos[vds] - @n.xd.xmcdt.nsg13_hv_pmos[vdss]
  echo "margin_cdt_$&side = $&m_cdt"
  let m_dt = @n.xd.xmdt.nsg13_hv_pmos[vds] - @n.xd.xmdt.nsg13_hv_pmos[vdss]
  echo "margin_dt_$&side = $&m_dt"
  let m_cap = @n.xd.xmcap.nsg13_hv_pmos[vds] - @n.xd.xmcap.nsg13_hv_pmos[vdss]
  echo "margin_cap_$&side = $&m_cap"
  let m_cbp2 = @n.xd.xmcbp2.nsg13_hv_pmos[vds] - @n.xd.xmcbp2.nsg13_hv_pmos[vdss]
  echo "margin_cbp2_$&side = $&m_cbp2"
  let side = side + 1
end
.endc
.end
