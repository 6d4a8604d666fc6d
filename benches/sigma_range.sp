osage-pulse sigma range

* One pulse at both ends of VSET's span for every range code. The extreme
* settings are judged on the output envelope, the overlap between codes on
* the Gaussian at the core's output (VGREF - VG), in the same runs.
.param vset=0.28 r1=0 r0=0 tr=1u
.include benches/harness.inc

VSTB stb_s 0 pwl(0 0 20n 0 20.1n {vddd} 30n {vddd} 30.1n 0)
RSTB stb_s strobe 50
VDAT dat_s 0 pwl(0 0 15n 0 15.1n {vddd} 35n {vddd} 35.1n 0)
RDAT dat_s data 50
VHLD hld_s 0 dc 0
RHLD hld_s hold 50
VR1 r1_s 0 dc {r1*vddd}
RR1 r1_s range1 50
VR0 r0_s 0 dc {r0*vddd}
RR0 r0_s range0 50

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(strobe) v(data) v(xip.xa.vg) v(xip.xa.vgref) v(xip.xa.vb) v(vdda)
let margins = vector(8)

* code 0, VSET 0.28 V
alterparam vset=0.28
alterparam r1=0
alterparam r0=0
reset
tran 20p 75n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[0] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c0lo.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 0, VSET 0.44 V
alterparam vset=0.44
alterparam r1=0
alterparam r0=0
reset
tran 20p 85n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[1] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c0hi.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 1, VSET 0.28 V
alterparam vset=0.28
alterparam r1=0
alterparam r0=1
reset
tran 20p 82n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[2] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c1lo.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 1, VSET 0.44 V
alterparam vset=0.44
alterparam r1=0
alterparam r0=1
reset
tran 20p 100n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[3] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c1hi.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 2, VSET 0.28 V
alterparam vset=0.28
alterparam r1=1
alterparam r0=0
reset
tran 20p 95n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[4] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c2lo.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 2, VSET 0.44 V
alterparam vset=0.44
alterparam r1=1
alterparam r0=0
reset
tran 20p 120n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[5] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c2hi.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 3, VSET 0.28 V
alterparam vset=0.28
alterparam r1=1
alterparam r0=1
reset
tran 20p 110n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[6] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c3lo.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)
* code 3, VSET 0.44 V
alterparam vset=0.44
alterparam r1=1
alterparam r0=1
reset
tran 20p 155n 0 75p
meas tran vb_at avg v(xip.xa.vb) from=5n to=15n
meas tran vdda_at avg v(vdda) from=5n to=15n
let margins[7] = 1e3*(vdda_at - 0.12 - vb_at)
wrdata wave_c3hi.txt v(outp)-v(outn) v(lop)-v(lon) v(strobe) v(data) v(xip.xa.vgref)-v(xip.xa.vg)

let vb_margin_mv = vecmin(margins)
echo "vb_margin_mv = $&vb_margin_mv"
.endc
.end
