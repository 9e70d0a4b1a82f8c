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
xd vdd 0 vy ib ibn p n t1 t1 t2 t2 t3 t3 t4 t4 t5 t5 t6 t6 vdd 0 ccdu
vt1 t1 0 {vdd / 2}
vt2 t2 0 {vdd / 2}
vt3 t3 0 {vdd / 2}
vt4 t4 0 {vdd / 2}
vt5 t5 0 {vdd / 2}
vt6 t6 0 {vdd / 2}

.control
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
  let side = side + 1
end
.endc
.end
