* osage-pulse model: the transistor path for one pulse
* EN, POL and RNG one clock before TRIG, EN held to the end of the record.
.include benches/macro.inc

VEN en_s 0 pwl(0 0 25.3n 0 25.4n {vdd})
REN en_s en 50
VTRIG trig_s 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0)
RTRIG trig_s trig 50
VPOL pol_s 0 pwl(0 0 25.3n 0 25.4n {vdd})
RPOL pol_s pol 50
VR1 r1_s 0 pwl(0 0 25.3n 0 25.4n {r1*vdd})
RR1 r1_s rng1 50
VR0 r0_s 0 pwl(0 0 25.3n 0 25.4n {r0*vdd})
RR0 r0_s rng0 50
VHLD hld_s 0 dc 0
RHLD hld_s holdq 50

.csparam tstop={tstop}

.control
set num_threads=1
save v(outp) v(outn) v(xip.vgref) v(xip.vg) v(xip.vtri)
tran 20p $&tstop 0 50p
wrdata path.txt v(outp)-v(outn) v(xip.vgref)-v(xip.vg) v(xip.vtri)
.endc
