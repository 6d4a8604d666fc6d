* osage-pulse: the Gaussian core with the blocks that set it (bias, vref, trigen, ptat,
* vbota), supply and bias current; the carrier path is left out. The deck that includes
* it drives vset_s (VSET through 50 ohm), trig, rng1, rng0, rst_n and en.
* the blocks around the core stay schematics
.include ip/bias.spice
.include ip/vref.spice
.include ip/trigen.spice
.include ip/ptat.spice
.include ip/vbota.spice

* supply and bias current through 50 ohm; VSET through 50 ohm from vset_s
VDDA vdda 0 {vdd}
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
RVSET vset_s vset 50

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
