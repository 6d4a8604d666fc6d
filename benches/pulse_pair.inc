* osage-pulse pulse pair: DATA 1 then DATA 0, 200 ns apart
* Set vset, r1, r0 before including. Mean power is taken over the first
* 200 ns symbol.

.param tr=1u
.include benches/harness.inc

* strobes at 20 ns (DATA 1) and 220 ns (DATA 0), HOLD low
VSTB stb_s 0 pwl(0 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0 220n 0 220.1n {vddd} 230n {vddd} 230.1n 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 15n 0 15.1n {vddd} 35n {vddd} 35.1n 0)
RDAT dat_s data 50
VHLD hld_s 0 dc 0
RHLD hld_s hold 50
VR1 r1_s 0 dc {r1*vddd}
RR1 r1_s range1 50
VR0 r0_s 0 dc {r0*vddd}
RR0 r0_s range0 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(xip.xa.vb) v(xip.xa.vtri) v(xip.xa.vapex) v(vdda) v(vddd)
+ i(vdda) i(vddd)
tran 20p 330n 0 75p
meas tran vb_lo min v(xip.xa.vb) from=30n to=150n
meas tran vb_hi max v(xip.xa.vb) from=30n to=150n
meas tran vtri_top max v(xip.xa.vtri) from=30n to=150n
meas tran vapex_at avg v(xip.xa.vapex) from=30n to=150n
let supply_a = -i(vdda)*v(vdda)
let supply_d = -i(vddd)*v(vddd)
meas tran pa avg supply_a from=20n to=220n
meas tran pd avg supply_d from=20n to=220n
let vb_kick_mv = 1e3*(vb_hi - vb_lo)
let apex_mv = 1e3*(vtri_top - vapex_at)
let power_vdda_mw = 1e3*pa
let power_vddd_mw = 1e3*pd
let power_mw = power_vdda_mw + power_vddd_mw
echo "vb_kick_mv = $&vb_kick_mv"
echo "apex_mv = $&apex_mv"
echo "power_vdda_mw = $&power_vdda_mw"
echo "power_vddd_mw = $&power_vddd_mw"
echo "power_mw = $&power_mw"
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data)
.endc
