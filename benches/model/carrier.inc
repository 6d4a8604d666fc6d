* osage-pulse model block run: the carrier path's gain, leak, phase and delays
* VG is driven below VGREF by the core's differential g: zero with POL 1 and then
* POL 0 (leak), a slow ramp to gmax with POL 1 (gain), then a step back to zero
* (delay). Then HOLDQ falls while RAMP is high, and RAMP falls at 215 ns (tail hold).
* Last, HOLDQ on again and a Gaussian of 4 ns on VG at 270 ns (the chain's pole).

VDDA vdda 0 {vdd}
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
Xbias ibias en holdq ramp tailen ibtri ibref ibota ibcore ibs2d ibgil ibdrv vdda 0 bias
RPK1 ibtri vdda 10k
RPK2 ibref vdda 10k
RPK3 ibota vdda 10k
RPK4 ibcore vdda 10k

Xs2d vg vgref pol yp yn ibs2d vdda 0 s2d
Xgilbert yp yn lop lon mp mn ibgil tailen vdda 0 gilbert
Xdriver mp mn outp outn ibdrv tailen vdda 0 driver

* the core's outputs, through 50 ohm
VGR vgref_s 0 dc {vgref}
RGR vgref_s vgref 50
VGS vg_s 0 pwl(0 {vgref} 80n {vgref} 180n {vgref-gmax} 190n {vgref-gmax} 190.1n {vgref})
BGA vg_m vg_s V = {-gmax / 1.5} * exp(-0.5 * pow((time - 270e-9) / 4e-9, 2))
RGS vg_m vg 50

* LO: 915 MHz, 200 mV peak differential, 20 ns envelope ramp, through 50 ohm
BLOP lop_s 0 V = 0.1*min(time/20n, 1)*sin(2*3.14159265358979*915e6*time)
BLON lon_s 0 V = -0.1*min(time/20n, 1)*sin(2*3.14159265358979*915e6*time)
RLOP lop_s lop 50
RLON lon_s lon 50

* window controls, 100 ps edges through 50 ohm
VEN en_s 0 dc {vdd}
REN en_s en 50
VHQ hq_s 0 pwl(0 {vdd} 210n {vdd} 210.1n 0 232n 0 232.1n {vdd})
RHQ hq_s holdq 50
VRMP rmp_s 0 pwl(0 0 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0)
RRMP rmp_s ramp 50
VPOL pol_s 0 pwl(0 {vdd} 47n {vdd} 47.1n 0 72n 0 72.1n {vdd})
RPOL pol_s pol 50

* loads: 100 ohm differential and 0.3 pF each side; wire loads as in the macro
RLOAD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p
XCtail tailen 0 cparasitic c=40f
XCpol pol 0 cparasitic c=15f
XCvg vg 0 cparasitic c=8f
XCvgref vgref 0 cparasitic c=8f
XCyp yp 0 cparasitic c=8f
XCyn yn 0 cparasitic c=8f
XCmp mp 0 cparasitic c=8f
XCmn mn 0 cparasitic c=8f

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(vgref) v(vg) v(ramp) v(tailen) v(pol)
tran 20p 300n 0 50p
wrdata carrier.txt v(outp)-v(outn) v(lop)-v(lon) v(vgref)-v(vg) v(ramp) v(tailen) v(pol)
.endc
