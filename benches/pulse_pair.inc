* osage-pulse pulse pair, whole IP: DATA 1, then DATA 0
* Set vset, r1, r0, ts2 (second strobe) and tstop before including, and
* supply_power=1 to print the mean power over the first symbol (20 ns to ts2).

.param tr=1u
.include benches/harness.inc

* strobes at 20 ns (DATA 1) and ts2 (DATA 0), HOLD low
VSTB stb_s 0 pwl(0 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0 {ts2} 0 {ts2+0.1n} {vddd} {ts2+10n} {vddd}
+ {ts2+10.1n} 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 15n 0 15.1n {vddd} 35n {vddd} 35.1n 0)
RDAT dat_s data 50
VHLD hld_s 0 dc 0
RHLD hld_s hold 50
VR1 r1_s 0 dc {r1*vddd}
RR1 r1_s range1 50
VR0 r0_s 0 dc {r0*vddd}
RR0 r0_s range0 50

* values for the control section
.csparam tstop={tstop}
.csparam ts2={ts2}
.csparam supply_power={supply_power}
.csparam supply_v={vdd}
.csparam klu_below={klu_below}

.control
set num_threads=1

* take the KLU solver below the supply the deck names
if supply_v < klu_below
  option klu
end

save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(xip.xa.vb) v(xip.xa.vtri) v(xip.xa.vapex)
+ v(xip.xa.vrest) v(xip.xa.vg) v(xip.xa.vgref) v(vset) v(vdda) v(vddd) i(vdda) i(vddd)
tran 20p $&tstop 0 75p
meas tran vb_lo min v(xip.xa.vb) from=30n to=$&tstop
meas tran vb_hi max v(xip.xa.vb) from=30n to=$&tstop
meas tran vtri_top max v(xip.xa.vtri) from=30n to=$&tstop
meas tran vtri_low min v(xip.xa.vtri) from=30n to=$&tstop
meas tran vapex_at avg v(xip.xa.vapex) from=30n to=$&tstop
meas tran vrest_at avg v(xip.xa.vrest) from=30n to=$&tstop
let vb_kick_mv = 1e3*(vb_hi - vb_lo)
let apex_mv = 1e3*(vtri_top - vapex_at)
let vtri_low_v = vtri_low
let vrest_v = vrest_at
echo "vb_kick_mv = $&vb_kick_mv"
echo "apex_mv = $&apex_mv"
echo "vtri_low_v = $&vtri_low_v"
echo "vrest_v = $&vrest_v"
if supply_power > 0
  let supply_a = -i(vdda)*v(vdda)
  let supply_d = -i(vddd)*v(vddd)
  meas tran pa avg supply_a from=20n to=$&ts2
  meas tran pd avg supply_d from=20n to=$&ts2
  let power_vdda_mw = 1e3*pa
  let power_vddd_mw = 1e3*pd
  let power_mw = power_vdda_mw + power_vddd_mw
  echo "power_vdda_mw = $&power_vdda_mw"
  echo "power_vddd_mw = $&power_vddd_mw"
  echo "power_mw = $&power_mw"
end
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
+ v(xip.xa.vtri) v(vset)
.endc
