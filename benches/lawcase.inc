* osage-pulse core law: one case of the core alone at one VSET and one finger state
* (included by benches/corelaw.sp and benches/coreprobe.sp)
*
* Each case holds its own vref, ptat, vbota and gcore, the groups driven by the bench.
.subckt lawcase xsw vdda vset=0.36 sl=0 sh=0
VVS vs0 0 dc {vset}
RVS vs0 vset 50
IREF ibref 0 10u
ICO ibcore 0 10u
IOT ibota 0 10u
Xvref vset vapex vgr vrest segla segha isegl isegh ibref vdda 0 vref
VSL sl0 0 dc {sl*vdd}
RSL sl0 segl 50
VSH sh0 0 dc {sh*vdd}
RSH sh0 segh 50
Xptat vk vbl isegl isegh vdda 0 ptat
Xota vrep vk vb ibota vdda 0 vbota
EVT vt0 0 vapex xsw 1
RVT vt0 vtri 50
Xg vtri vgr vb vbl segl segh vrep ibcore vg vgref vdda 0 gcore
* s2d input and wire load on VG and VGREF
XCG vg 0 cparasitic c=38f
XCR vgref 0 cparasitic c=38f
* threshold probes: one triode finger at VB and at VB - 50 mV, drain at VDDA
VP1 vdda pd1 0
XP1 pd1 vb 0 0 sg13_lv_nmos w=0.75u l=1u
VP2 vdda pd2 0
EP2 vb2 0 vb 0 1
VB2 vb2 vb2a 0.05
XP2 pd2 vb2a 0 0 sg13_lv_nmos w=0.75u l=1u
BTK tk 0 V=temper
.ends
