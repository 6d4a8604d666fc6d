osage-pulse core probes: saturation margins and the rest clamp's currents

* The mid-setting case of benches/corelaw.sp (VSET 0.36 V, 5 fingers a side) with its
* devices read by their schematic names, so it runs on the schematic core only: the
* extracted core's devices carry the extractor's names. It is listed in
* crossings/crossings.toml, whose cells are all schematics, and runs outside CI.
.include benches/lawcase.inc

VDD vdda 0 {vdd}
VX xsw 0 dc 0
Xmid0 xsw vdda lawcase vset=0.36 sl=0 sh=0

.options method=gear
.control
set num_threads=1
save all @n.xmid0.xg.xmpr1.nsg13_lv_pmos[vds] @n.xmid0.xg.xmpr1.nsg13_lv_pmos[vdss]
+ @n.xmid0.xg.xmxr.nsg13_lv_nmos[vds] @n.xmid0.xg.xmxr.nsg13_lv_nmos[vdss]
+ @n.xmid0.xg.xmxs.nsg13_lv_nmos[vds] @n.xmid0.xg.xmxs.nsg13_lv_nmos[vdss]
+ @n.xmid0.xg.xmps1.nsg13_lv_pmos[vds] @n.xmid0.xg.xmps1.nsg13_lv_pmos[vdss]
+ @n.xmid0.xg.xmpt.nsg13_lv_pmos[vds] @n.xmid0.xg.xmpt.nsg13_lv_pmos[vdss]
+ @n.xmid0.xg.xfs.xmf.nsg13_lv_pmos[vds] @n.xmid0.xg.xfs.xmf.nsg13_lv_pmos[vdss]
+ @n.xmid0.xg.xfs.xms.nsg13_lv_nmos[vds] @n.xmid0.xg.xfs.xms.nsg13_lv_nmos[vdss]
+ @n.xmid0.xg.xfs.xmn.nsg13_lv_nmos[vds] @n.xmid0.xg.xfs.xmn.nsg13_lv_nmos[vdss]
+ @n.xmid0.xg.xfr.xmf.nsg13_lv_pmos[vds] @n.xmid0.xg.xfr.xmf.nsg13_lv_pmos[vdss]
+ @n.xmid0.xg.xfr.xms.nsg13_lv_nmos[vds] @n.xmid0.xg.xfr.xms.nsg13_lv_nmos[vdss]
+ @n.xmid0.xg.xfr.xmn.nsg13_lv_nmos[vds] @n.xmid0.xg.xfr.xmn.nsg13_lv_nmos[vdss]
+ @n.xmid0.xg.xmcs.nsg13_lv_nmos[ids] @n.xmid0.xg.xmcc.nsg13_lv_nmos[ids]
dc VX 0 0.7 0.002
let x = v(xsw)

* saturation margins at the apex (mid setting, 5 fingers), and the clamp's currents
let sat_min = 10
let m_pair_source = @n.xmid0.xg.xmpr1.nsg13_lv_pmos[vds][0] - @n.xmid0.xg.xmpr1.nsg13_lv_pmos[vdss][0]
let m_pair_source_mv = 1e3*m_pair_source
echo "sat_margin_pair_source_mv = $&m_pair_source_mv"
if m_pair_source < sat_min
  let sat_min = m_pair_source
end
let m_pair_diode = @n.xmid0.xg.xmxr.nsg13_lv_nmos[vds][0] - @n.xmid0.xg.xmxr.nsg13_lv_nmos[vdss][0]
let m_pair_diode_mv = 1e3*m_pair_diode
echo "sat_margin_pair_diode_mv = $&m_pair_diode_mv"
if m_pair_diode < sat_min
  let sat_min = m_pair_diode
end
let m_pair_signal = @n.xmid0.xg.xmxs.nsg13_lv_nmos[vds][0] - @n.xmid0.xg.xmxs.nsg13_lv_nmos[vdss][0]
let m_pair_signal_mv = 1e3*m_pair_signal
echo "sat_margin_pair_signal_mv = $&m_pair_signal_mv"
if m_pair_signal < sat_min
  let sat_min = m_pair_signal
end
let m_standing = @n.xmid0.xg.xmps1.nsg13_lv_pmos[vds][0] - @n.xmid0.xg.xmps1.nsg13_lv_pmos[vdss][0]
let m_standing_mv = 1e3*m_standing
echo "sat_margin_standing_mv = $&m_standing_mv"
if m_standing < sat_min
  let sat_min = m_standing
end
let m_ref_standing = @n.xmid0.xg.xmpt.nsg13_lv_pmos[vds][0] - @n.xmid0.xg.xmpt.nsg13_lv_pmos[vdss][0]
let m_ref_standing_mv = 1e3*m_ref_standing
echo "sat_margin_ref_standing_mv = $&m_ref_standing_mv"
if m_ref_standing < sat_min
  let sat_min = m_ref_standing
end
let m_sig_follower = @n.xmid0.xg.xfs.xmf.nsg13_lv_pmos[vds][0] - @n.xmid0.xg.xfs.xmf.nsg13_lv_pmos[vdss][0]
let m_sig_follower_mv = 1e3*m_sig_follower
echo "sat_margin_sig_follower_mv = $&m_sig_follower_mv"
if m_sig_follower < sat_min
  let sat_min = m_sig_follower
end
let m_sig_shunt = @n.xmid0.xg.xfs.xms.nsg13_lv_nmos[vds][0] - @n.xmid0.xg.xfs.xms.nsg13_lv_nmos[vdss][0]
let m_sig_shunt_mv = 1e3*m_sig_shunt
echo "sat_margin_sig_shunt_mv = $&m_sig_shunt_mv"
if m_sig_shunt < sat_min
  let sat_min = m_sig_shunt
end
let m_sig_sink = @n.xmid0.xg.xfs.xmn.nsg13_lv_nmos[vds][0] - @n.xmid0.xg.xfs.xmn.nsg13_lv_nmos[vdss][0]
let m_sig_sink_mv = 1e3*m_sig_sink
echo "sat_margin_sig_sink_mv = $&m_sig_sink_mv"
if m_sig_sink < sat_min
  let sat_min = m_sig_sink
end
let m_ref_follower = @n.xmid0.xg.xfr.xmf.nsg13_lv_pmos[vds][0] - @n.xmid0.xg.xfr.xmf.nsg13_lv_pmos[vdss][0]
let m_ref_follower_mv = 1e3*m_ref_follower
echo "sat_margin_ref_follower_mv = $&m_ref_follower_mv"
if m_ref_follower < sat_min
  let sat_min = m_ref_follower
end
let m_ref_shunt = @n.xmid0.xg.xfr.xms.nsg13_lv_nmos[vds][0] - @n.xmid0.xg.xfr.xms.nsg13_lv_nmos[vdss][0]
let m_ref_shunt_mv = 1e3*m_ref_shunt
echo "sat_margin_ref_shunt_mv = $&m_ref_shunt_mv"
if m_ref_shunt < sat_min
  let sat_min = m_ref_shunt
end
let m_ref_sink = @n.xmid0.xg.xfr.xmn.nsg13_lv_nmos[vds][0] - @n.xmid0.xg.xfr.xmn.nsg13_lv_nmos[vdss][0]
let m_ref_sink_mv = 1e3*m_ref_sink
echo "sat_margin_ref_sink_mv = $&m_ref_sink_mv"
if m_ref_sink < sat_min
  let sat_min = m_ref_sink
end
let sat_min_mv = 1e3*sat_min
echo "sat_margin_min_mv = $&sat_min_mv"
let xr = v(xmid0.vapex)[0] - v(xmid0.vrest)[0]
let ics = @n.xmid0.xg.xmcs.nsg13_lv_nmos[ids]
let icc = @n.xmid0.xg.xmcc.nsg13_lv_nmos[ids]
meas dc clamp_rest find icc at=xr
let clamp_sense_apex_ua = 1e6*ics[0]
let clamp_rest_ua = 1e6*clamp_rest
echo "clamp_sense_apex_ua = $&clamp_sense_apex_ua"
echo "clamp_rest_ua = $&clamp_rest_ua"
.endc
.end
