osage-pulse LO feedthrough, analog macro

* HOLD at POL 0, then at POL 1, no trigger; then one 4 ns pulse of each
* polarity to set the peak of the same sample
.param vset=0.356
.include benches/macro.inc

* hold windows 5.3 to 55.3 ns (POL 0) and 65.3 to 115.3 ns (POL 1); POL
* moves as EN drops and stays low for one clock
VHLD hld_s 0 pwl(0 0 5.3n 0 5.4n {vdd} 55.3n {vdd} 55.4n 0 65.3n 0 65.4n {vdd} 115.3n {vdd} 115.4n 0)
RHLD hld_s holdq 50

* pulse windows: EN 125.3 to 175.3 ns (POL 1) and 185.3 to 235.3 ns (POL 0)
VEN en_s 0 pwl(0 0 5.3n 0 5.4n {vdd} 55.3n {vdd} 55.4n 0 65.3n 0 65.4n {vdd} 115.3n {vdd} 115.4n 0
+ 125.3n 0 125.4n {vdd} 175.3n {vdd} 175.4n 0 185.3n 0 185.4n {vdd} 235.3n {vdd} 235.4n 0)
REN en_s en 50
VPOL pol_s 0 pwl(0 0 55.3n 0 55.4n {vdd} 175.3n {vdd} 175.4n 0)
RPOL pol_s pol 50
VTRIG trig_s 0 pwl(0 0 135.3n 0 135.4n {vdd} 145.3n {vdd} 145.4n 0 195.3n 0 195.4n {vdd} 205.3n {vdd} 205.4n 0)
RTRIG trig_s trig 50

* code 0
VR1 r1_s 0 dc 0
RR1 r1_s rng1 50
VR0 r0_s 0 dc 0
RR0 r0_s rng0 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(trig) v(pol) v(holdq)
tran 20p 255n 0 50p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(trig) v(pol) v(holdq) v(pol)
.endc
.end
