* osage-pulse mid setting, one pulse, analog macro
* the pulse_8ns setting, one pulse: code 2, VSET for 8.0 ns at tt; the code
* is set one clock before TRIG, as the sequencer sets it
.param vset=0.370
.include benches/macro.inc

VEN en_s 0 pwl(0 0 25.3n 0 25.4n {vdd} 105.3n {vdd} 105.4n 0)
REN en_s en 50
VTRIG trig_s 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0)
RTRIG trig_s trig 50
VPOL pol_s 0 pwl(0 0 25.3n 0 25.4n {vdd})
RPOL pol_s pol 50
VR1 r1_s 0 pwl(0 0 25.3n 0 25.4n {vdd})
RR1 r1_s rng1 50
VR0 r0_s 0 dc 0
RR0 r0_s rng0 50
VHLD hld_s 0 dc 0
RHLD hld_s holdq 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(trig) v(pol) v(xip.vg) v(xip.vgref) v(xip.vtri) v(vset)
tran 20p 110n 0 50p
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(trig) v(pol) v(xip.vgref)-v(xip.vg) v(xip.vtri) v(vset)
.endc
