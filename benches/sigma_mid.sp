osage-pulse sigma at the mid setting

* the pulse_8ns setting, one pulse: code 2, VSET for 8.0 ns at tt
.param vset=0.311 tr=1u
.include benches/harness.inc

VSTB stb_s 0 pwl(0 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 15n 0 15.1n {vddd} 35n {vddd} 35.1n 0)
RDAT dat_s data 50
VHLD hld_s 0 dc 0
RHLD hld_s hold 50
VR1 r1_s 0 dc {vddd}
RR1 r1_s range1 50
VR0 r0_s 0 dc 0
RR0 r0_s range0 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data)
tran 20p 120n 0 75p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data)
.endc
.end
