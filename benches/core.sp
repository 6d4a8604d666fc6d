osage-pulse Gaussian core at the 4 ns setting

* the blocks around the core stay schematics
.include ip/bias.spice
.include ip/vref.spice
.include ip/trigen.spice
.include ip/ptat.spice
.include ip/vbota.spice

* code 0, VSET for 4.0 ns at tt
.param vset=0.356

* supply, bias current and sigma setting through 50 ohm
VDDA vdda 0 {vdd}
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
VVSET vset_s 0 dc {vset}
RVSET vset_s vset 50

* reset released at 2 ns, code 0, one trigger at 35.3 ns (100 ps edges)
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50
VTRIG trig_s 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0)
RTRIG trig_s trig 50
VRNG rng_s 0 dc 0
RRNG1 rng_s rng1 50
RRNG0 rng_s rng0 50
VEN en_s 0 dc 0
REN en_s en 50

* the core's own blocks; the carrier path is left out, its bias outputs end in resistors
Xbias ibias en en ramp tailen ibtri ibref ibota ibcore ibs2d ibgil ibdrv vdda 0 bias
Xvref vset vapex vgr vrest segl segh isegl isegh ibref vdda 0 vref
Xtrigen trig rng1 rng0 rst_n vapex vrest vtri ramp done ibtri vdda 0 trigen
Xptat vk vbl isegl isegh vdda 0 ptat
Xvbota vrep vk vb ibota vdda 0 vbota
Xgcore vtri vgr vb vbl segl segh vrep ibcore vg vgref vdda 0 gcore
RS2D ibs2d 0 10k
RGIL ibgil 0 10k
RDRV ibdrv 0 10k

* wire loads as in the macro, and the s2d input pair on VG and VGREF
XCvtri vtri 0 cparasitic c=20f
XCvb vb 0 cparasitic c=10f
XCvbl vbl 0 cparasitic c=10f
XCvg vg 0 cparasitic c=38f
XCvgref vgref 0 cparasitic c=38f
CDONE done 0 5f

.control
set num_threads=1
save v(vg) v(vgref) v(vtri) v(vb) v(vapex) v(vrest) v(xgcore.ts) v(trig)
tran 20p 110n 0 50p
meas tran vb_lo min v(vb) from=30n to=110n
meas tran vb_hi max v(vb) from=30n to=110n
meas tran vtri_top max v(vtri) from=30n to=110n
meas tran vtri_low min v(vtri) from=30n to=110n
meas tran vapex_at avg v(vapex) from=30n to=110n
meas tran vrest_at avg v(vrest) from=30n to=110n
meas tran ts_rest find v(xgcore.ts) at=32n
let vb_kick_mv = 1e3*(vb_hi - vb_lo)
let apex_mv = 1e3*(vtri_top - vapex_at)
echo "vb_kick_mv = $&vb_kick_mv"
echo "apex_mv = $&apex_mv"
echo "vtri_low_v = $&vtri_low"
echo "vrest_v = $&vrest_at"
echo "ts_rest_v = $&ts_rest"
wrdata wave.txt v(vgref)-v(vg) v(vtri) v(trig)
.endc
.end
