osage-pulse output noise at the pulse peak

* The analog macro of ip/osage_pulse_analog.spice without trigen: a source
* holds VTRI at VAPEX, the core's apex, where the core's slope against VTRI is
* zero, so the ramp's own noise would not reach the output anyway. RAMP is driven
* high, so the tails run as during a pulse. 8 ns setting (VSET 0.370 V).
.param vset=0.370 ilo=40u

* supply
VDDA vdda 0 {vdd}

* bias bank and tail enable
Xbias ibias en holdq ramp tailen ibtri ibref ibota ibcore ibs2d ibgil ibdrv vdda 0 bias

* references and Gaussian core
Xvref vset vapex vgr vrest segl segh isegl isegh ibref vdda 0 vref
Xptat vk vbl isegl isegh vdda 0 ptat
Xvbota vrep vk vb ibota vdda 0 vbota
Xgcore vtri vgr vb vbl segl segh vrep ibcore vg vgref vdda 0 gcore

* carrier path
Xs2d vg vgref pol yp yn ibs2d vdda 0 s2d
Xgilbert yp yn lop lon mp mn ibgil tailen vdda 0 gilbert
Xdriver mp mn outp outn ibdrv tailen vdda 0 driver

* ramp held at the apex through 50 ohm; trigen's bias sink into a stand-in load
ETRI vtri_s 0 vapex 0 1
RTRI vtri_s vtri 50
RPK ibtri vdda 10k

* bias current and sigma setting, through 50 ohm
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
* ac 1 marks the noise analysis's input source, which nothing reads
VVSET vset_s 0 dc {vset} ac 1
RVSET vset_s vset 50

* LO port: its 50 ohm sources at rest
VLOP lop_s 0 dc 0
VLON lon_s 0 dc 0
RLOP lop_s lop 50
RLON lon_s lon 50

* Freeze the LO by currents through the quad's 2.5 kohm gate bias resistors, so the
* gates keep their own RF network; 40 uA a side stands for the LO's 100 mV peak.
ILP 0 xgilbert.lgp dc {ilo}
ILN xgilbert.lgn 0 dc {ilo}

* window controls through 50 ohm: EN, RAMP and POL high, HOLDQ low
VEN en_s 0 dc {vdd}
REN en_s en 50
VRMP rmp_s 0 dc {vdd}
RRMP rmp_s ramp 50
VPOL pol_s 0 dc {vdd}
RPOL pol_s pol 50
VHQ hq_s 0 dc 0
RHQ hq_s holdq 50

* loads: 100 ohm differential and 0.3 pF each side
RLOAD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p

* wire loads as in the macro
XCpol pol 0 cparasitic c=15f
XCen en 0 cparasitic c=15f
XChold holdq 0 cparasitic c=15f
XCramp ramp 0 cparasitic c=15f
XCsegl segl 0 cparasitic c=15f
XCsegh segh 0 cparasitic c=15f
XCtail tailen 0 cparasitic c=40f
XCibr ibref 0 cparasitic c=10f
XCibo ibota 0 cparasitic c=10f
XCibc ibcore 0 cparasitic c=10f
XCibs ibs2d 0 cparasitic c=10f
XCibg ibgil 0 cparasitic c=10f
XCibd ibdrv 0 cparasitic c=10f
XCapex vapex 0 cparasitic c=10f
XCvgr vgr 0 cparasitic c=10f
XCrest vrest 0 cparasitic c=10f
XCvk vk 0 cparasitic c=10f
XCvrep vrep 0 cparasitic c=10f
XCvb vb 0 cparasitic c=10f
XCvbl vbl 0 cparasitic c=10f
XCisegl isegl 0 cparasitic c=10f
XCisegh isegh 0 cparasitic c=10f
XCvg vg 0 cparasitic c=8f
XCvgref vgref 0 cparasitic c=8f
XCyp yp 0 cparasitic c=8f
XCyn yn 0 cparasitic c=8f
XCmp mp 0 cparasitic c=8f
XCmn mn 0 cparasitic c=8f

.control
set num_threads=1

* steered: the LO at its positive peak
op
let core_peak_mv = 1e3*(v(vgref) - v(vg))
let lo_gate_mv = 1e3*(v(xgilbert.lgp) - v(xgilbert.lgn))
let quad_a1_ua = 1e6*abs(@n.xgilbert.xqa1.nsg13_lv_pmos[ids])
let quad_a2_ua = 1e6*abs(@n.xgilbert.xqa2.nsg13_lv_pmos[ids])
let tailen_v = v(tailen)
let vset_v = v(vset)
let mixer_in_mv = 1e3*(v(yp) - v(yn))
echo "steered_core_peak_mv = $&core_peak_mv"
echo "steered_lo_gate_mv = $&lo_gate_mv"
echo "steered_quad_a1_ua = $&quad_a1_ua"
echo "steered_quad_a2_ua = $&quad_a2_ua"
echo "steered_tailen_v = $&tailen_v"
echo "vset_v = $&vset_v"
echo "steered_mixer_in_mv = $&mixer_in_mv"
noise v(outp,outn) vvset lin 181 0.5g 1.4g
setplot noise1
wrdata noise_steered.txt onoise_spectrum
setplot noise2
let total_uv = 1e6*onoise_total
echo "steered_onoise_total_uv = $&total_uv"

* the mixer's input over the baseband that the LO moves onto 0.5 to 1.4 GHz
noise v(yp,yn) vvset lin 450 1meg 450meg
setplot noise3
wrdata noise_mixer_in.txt onoise_spectrum

* balanced: the LO at its zero crossing
alter ilp dc = 0
alter iln dc = 0
op
let lo_gate_mv = 1e3*(v(xgilbert.lgp) - v(xgilbert.lgn))
let quad_a1_ua = 1e6*abs(@n.xgilbert.xqa1.nsg13_lv_pmos[ids])
let quad_a2_ua = 1e6*abs(@n.xgilbert.xqa2.nsg13_lv_pmos[ids])
echo "balanced_lo_gate_mv = $&lo_gate_mv"
echo "balanced_quad_a1_ua = $&quad_a1_ua"
echo "balanced_quad_a2_ua = $&quad_a2_ua"
noise v(outp,outn) vvset lin 181 0.5g 1.4g
setplot noise5
wrdata noise_balanced.txt onoise_spectrum
setplot noise6
let total_uv = 1e6*onoise_total
echo "balanced_onoise_total_uv = $&total_uv"
.endc
.end
