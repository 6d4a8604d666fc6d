* osage-pulse model block run: the core's law
* Each case holds its own vref, ptat, vbota and gcore at one VSET and one finger state.
* The ramp is swept from VAPEX down in DC, so each case traces its Gaussian against VTRI.
.include benches/lawcase.inc

VDD vdda 0 {vdd}
VX xsw 0 dc 0
Xlo0 xsw vdda lawcase vset=0.28 sl=0 sh=0
Xlo1 xsw vdda lawcase vset=0.28 sl=1 sh=0
Xlo2 xsw vdda lawcase vset=0.28 sl=1 sh=1
Xmid0 xsw vdda lawcase vset=0.36 sl=0 sh=0
Xmid1 xsw vdda lawcase vset=0.36 sl=1 sh=0
Xmid2 xsw vdda lawcase vset=0.36 sl=1 sh=1
Xhi0 xsw vdda lawcase vset=0.44 sl=0 sh=0
Xhi1 xsw vdda lawcase vset=0.44 sl=1 sh=0
Xhi2 xsw vdda lawcase vset=0.44 sl=1 sh=1

.control
set num_threads=1
save v(xlo0.vgref) v(xlo0.vg) v(xlo1.vgref) v(xlo1.vg) v(xlo2.vgref) v(xlo2.vg) v(xmid0.vgref) v(xmid0.vg) v(xmid1.vgref) v(xmid1.vg) v(xmid2.vgref) v(xmid2.vg) v(xhi0.vgref) v(xhi0.vg) v(xhi1.vgref) v(xhi1.vg) v(xhi2.vgref) v(xhi2.vg)
+ v(xlo0.vset) v(xmid0.vset) v(xhi0.vset) v(xlo0.vapex) v(xmid0.vapex) v(xhi0.vapex)
+ v(xlo0.vrest) v(xmid0.vrest) v(xhi0.vrest) v(xmid0.isegl) v(xmid0.isegh)
dc VX 0 0.7 0.002
wrdata law.txt v(xlo0.vgref)-v(xlo0.vg) v(xlo1.vgref)-v(xlo1.vg) v(xlo2.vgref)-v(xlo2.vg)
+ v(xmid0.vgref)-v(xmid0.vg) v(xmid1.vgref)-v(xmid1.vg) v(xmid2.vgref)-v(xmid2.vg)
+ v(xhi0.vgref)-v(xhi0.vg) v(xhi1.vgref)-v(xhi1.vg) v(xhi2.vgref)-v(xhi2.vg)
+ v(xlo0.vset) v(xmid0.vset) v(xhi0.vset) v(xlo0.vapex) v(xmid0.vapex) v(xhi0.vapex)
+ v(xlo0.vrest) v(xmid0.vrest) v(xhi0.vrest) v(xmid0.isegl) v(xmid0.isegh) v(xmid0.vgref)
.endc
