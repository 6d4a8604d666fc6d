osage-pulse LO feedthrough

* HOLD at POL 0, then at POL 1, no trigger; then one 4 ns pulse of each
* polarity to set the peak of the same sample
.param vset=0.305 tr=1u
.include benches/harness.inc

VHLD hld_s 0 pwl(0 0 20n 0 20.1n {vddd} 75n {vddd} 75.1n 0 85n 0 85.1n {vddd} 140n {vddd} 140.1n 0)
RHLD hld_s hold 50
VDAT dat_s 0 pwl(0 0 80n 0 80.1n {vddd} 165n {vddd} 165.1n 0)
RDAT dat_s data 50
VSTB stb_s 0 pwl(0 0 150n 0 150.1n {vddd} 160n {vddd} 160.1n 0 220n 0 220.1n {vddd} 230n {vddd} 230.1n 0)
RSTB stb_s strobe 50
VR1 r1_s 0 dc 0
RR1 r1_s range1 50
VR0 r0_s 0 dc 0
RR0 r0_s range0 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(hold) v(xip.xa.pol)
tran 20p 285n 0 75p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(hold) v(xip.xa.pol)
.endc
.end
