osage-pulse strobe sequences

* 4 ns setting. Strobe A (DATA 1) at 30 ns and strobe B (DATA 0) at 50 ns,
* held while A runs; DATA and RANGE change right after B, so B must fire
* with its own. Strobe C at 200 ns is cut by a reset at 228 ns, mid-ramp;
* strobe D (DATA 0) at 320 ns must still give one pulse.
.param vset=0.378 tr=228n
.include benches/harness.inc

VSTB stb_s 0 pwl(0 0 30n 0 30.1n {vddd} 40n {vddd} 40.1n 0 50n 0 50.1n {vddd} 60n {vddd} 60.1n 0
+ 200n 0 200.1n {vddd} 210n {vddd} 210.1n 0 320n 0 320.1n {vddd} 330n {vddd} 330.1n 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 25n 0 25.1n {vddd} 45n {vddd} 45.1n 0 65n 0 65.1n {vddd} 215n {vddd} 215.1n 0)
RDAT dat_s data 50
VRNG rng_s 0 pwl(0 0 65n 0 65.1n {vddd} 190n {vddd} 190.1n 0)
RR1 rng_s range1 50
RR0 rng_s range0 50
VHLD hold 0 dc 0

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(rst_n)
tran 10p 420n 0 20p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(rst_n)
.endc
.end
