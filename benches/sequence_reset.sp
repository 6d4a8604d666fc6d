osage-pulse reset mid-pulse

* 4 ns setting. Strobe C (DATA 1) at 20 ns is cut by a 20 ns reset at 45 ns,
* mid-ramp; strobe D (DATA 0) at 100 ns must still give one pulse.
.param vset=0.356 tr=45n
.include benches/harness.inc

* KLU solves the whole IP, sequencer cells and all, in about half the time of
* SPARSE, and this deck's operating point solved with it at every corner. The
* macro benches stay on SPARSE: with KLU their transient operating points failed
.options klu

VSTB stb_s 0 pwl(0 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0 100n 0 100.1n {vddd} 110n {vddd} 110.1n 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 15n 0 15.1n {vddd} 55n {vddd} 55.1n 0)
RDAT dat_s data 50
VRNG rng_s 0 dc 0
RR1 rng_s range1 50
RR0 rng_s range0 50
VHLD hld_s 0 dc 0
RHLD hld_s hold 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(rst_n)
tran 20p 160n 0 75p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(rst_n)
.endc
.end
