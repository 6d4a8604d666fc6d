osage-pulse strobe sequences

* 4 ns setting. Strobe A (DATA 1) at 10 ns and strobe B (DATA 0) at 30 ns,
* held while A runs; DATA and RANGE change right after B, so B must fire
* with its own. Strobe C at 170 ns is cut by a reset at 195 ns, mid-ramp;
* strobe D (DATA 0) at 260 ns must still give one pulse.
.param vset=0.305 tr=195n
.include benches/harness.inc

VSTB stb_s 0 pwl(0 0 10n 0 10.1n {vddd} 20n {vddd} 20.1n 0 30n 0 30.1n {vddd} 40n {vddd} 40.1n 0
+ 170n 0 170.1n {vddd} 180n {vddd} 180.1n 0 260n 0 260.1n {vddd} 270n {vddd} 270.1n 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 5n 0 5.1n {vddd} 25n {vddd} 25.1n 0 45n 0 45.1n {vddd} 185n {vddd} 185.1n 0)
RDAT dat_s data 50
VRNG rng_s 0 pwl(0 0 45n 0 45.1n {vddd} 160n {vddd} 160.1n 0)
RR1 rng_s range1 50
RR0 rng_s range0 50
VHLD hold 0 dc 0

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(rst_n)
tran 20p 320n 0 75p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(rst_n)
.endc
.end
