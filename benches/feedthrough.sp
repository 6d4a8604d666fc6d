osage-pulse LO feedthrough

* HOLD at POL 0, then at POL 1, no trigger; then one 4 ns pulse of each
* polarity to set the peak of the same sample
.param vset=0.378 tr=1u
.include benches/harness.inc

VHLD hld_s 0 pwl(0 0 30n 0 30.1n {vddd} 150n {vddd} 150.1n 0 170n 0 170.1n {vddd} 290n {vddd} 290.1n 0)
RHLD hld_s hold 50
VDAT dat_s 0 pwl(0 0 165n 0 165.1n {vddd} 335n {vddd} 335.1n 0)
RDAT dat_s data 50
VSTB stb_s 0 pwl(0 0 320n 0 320.1n {vddd} 330n {vddd} 330.1n 0 440n 0 440.1n {vddd} 450n {vddd} 450.1n 0)
RSTB stb_s strobe 50
VR1 range1 0 dc 0
VR0 range0 0 dc 0

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(hold) v(xip.pol)
tran 10p 520n 0 20p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(hold) v(xip.pol)
.endc
.end
