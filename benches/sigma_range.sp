osage-pulse sigma range, analog macro

* Two runs, VSET at the low and at the high end of its span, each firing
* codes 0, 1, 2 and 3 in turn with POL 1, 0, 1, 0. The code changes one
* clock before its TRIG, as the sequencer changes it.
.param vset=0.28
.include benches/macro.inc

VEN en_s 0 pwl(0 0 25.3n 0 25.4n {vdd} 80.3n {vdd} 80.4n 0 90.3n 0 90.4n {vdd} 160.3n {vdd}
+ 160.4n 0 170.3n 0 170.4n {vdd} 265.3n {vdd} 265.4n 0 275.3n 0 275.4n {vdd} 405.3n {vdd}
+ 405.4n 0)
REN en_s en 50
VTRIG trig_s 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0 100.3n 0 100.4n {vdd}
+ 110.3n {vdd} 110.4n 0 180.3n 0 180.4n {vdd} 190.3n {vdd} 190.4n 0 285.3n 0 285.4n {vdd}
+ 295.3n {vdd} 295.4n 0)
RTRIG trig_s trig 50
VPOL pol_s 0 pwl(0 0 25.3n 0 25.4n {vdd} 90.3n {vdd} 90.4n 0 170.3n 0 170.4n {vdd} 275.3n {vdd}
+ 275.4n 0)
RPOL pol_s pol 50
VR1 r1_s 0 pwl(0 0 170.3n 0 170.4n {vdd})
RR1 r1_s rng1 50
VR0 r0_s 0 pwl(0 0 90.3n 0 90.4n {vdd} 170.3n {vdd} 170.4n 0 275.3n 0 275.4n {vdd})
RR0 r0_s rng0 50
VHLD hld_s 0 dc 0
RHLD hld_s holdq 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(trig) v(pol) v(xip.vg) v(xip.vgref) v(xip.vtri) v(vset) v(xip.vb)
+ v(vdda)
let margins = vector(2)

* low end of VSET
alterparam vset=0.28
reset
tran 20p 410n 0 50p
meas tran vb_at max v(xip.vb) from=5n to=410n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[0] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_lo.txt v(outp)-v(outn) v(lop)-v(lon) v(trig) v(pol) v(xip.vgref)-v(xip.vg) v(xip.vtri) v(vset)

* high end of VSET
alterparam vset=0.44
reset
tran 20p 410n 0 50p
meas tran vb_at max v(xip.vb) from=5n to=410n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[1] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_hi.txt v(outp)-v(outn) v(lop)-v(lon) v(trig) v(pol) v(xip.vgref)-v(xip.vg) v(xip.vtri) v(vset)

let vb_margin_mv = vecmin(margins)
echo "vb_margin_mv = $&vb_margin_mv"
.endc
.end
