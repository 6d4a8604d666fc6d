* Local loops: the whole macro at rest, at one VSET, for the levels of the core's copies

* The macro rests with no trigger, so VTRI sits where trigen holds it between pulses, the
* finger state is the one vref's comparators pick at this VSET and corner, and the pair is
* off. The run prints the levels that feed the copies of the core in copies.inc (meas/loops.py
* passes them on), and the followers' outputs that the resting copies must match.
.include ip/osage_pulse_analog.spice

VDD vdda 0 {vdd}

* the macro at rest: bias and VSET through 50 ohm, logic inputs low, range code 0
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
VVS vset_s 0 dc {vset}
RVS vset_s vset 50
RLP lop 0 50
RLN lon 0 50
VRS rst_s 0 {vdd}
RRS rst_s rst_n 50
RTR trig 0 50
RPO pol 0 50
REN en 0 50
RHQ holdq 0 50
RR1 rng1 0 50
RR0 rng0 0 50
CDN done 0 5f
Xm vdda 0 ibias vset lop lon rst_n trig pol en holdq rng1 rng0 done outp outn osage_pulse_analog
RLD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p

.control
set num_threads=1
* Take the operating point from the transient from zero at once, on KLU. The DC steps fail
* on the resting macro wherever the finger decisions are high, and a transient that
* follows them stopped with "timestep too small" at tt, -40 C (0.33 V on SPARSE, 0.44 V
* on KLU); from zero it solves there.
option klu
optran 0 0 0 10n 20u 0
op
let vtri_v = v(xm.vtri)
let vapex_v = v(xm.vapex)
let vgr_v = v(xm.vgr)
let vb_v = v(xm.vb)
let vbl_v = v(xm.vbl)
let segl_v = v(xm.segl)
let segh_v = v(xm.segh)
let xs_v = v(xm.xgcore.xs)
let xr_v = v(xm.xgcore.xr)
let ibcore_a = @n.xm.xbias.xm4.nsg13_lv_nmos[ids]
echo "vtri_v = $&vtri_v"
echo "vapex_v = $&vapex_v"
echo "vgr_v = $&vgr_v"
echo "vb_v = $&vb_v"
echo "vbl_v = $&vbl_v"
echo "segl_v = $&segl_v"
echo "segh_v = $&segh_v"
echo "xs_v = $&xs_v"
echo "xr_v = $&xr_v"
echo "ibcore_a = $&ibcore_a"
.endc
