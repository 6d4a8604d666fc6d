* osage-pulse macro pulse pair: POL 1 then POL 0
* Set vset, r1, r0, tb (second window's start) and tstop before including.
* Each window opens EN, POL and RNG one clock before TRIG; EN closes
* wen after it opened.

.include benches/macro.inc

VEN en_s 0 pwl(0 0 25.3n 0 25.4n {vdd} {25.3n+wen} {vdd} {25.4n+wen} 0
+ {tb} 0 {tb+0.1n} {vdd} {tb+wen} {vdd} {tb+wen+0.1n} 0)
REN en_s en 50
VTRIG trig_s 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0
+ {tb+10n} 0 {tb+10.1n} {vdd} {tb+20n} {vdd} {tb+20.1n} 0)
RTRIG trig_s trig 50
VPOL pol_s 0 pwl(0 0 25.3n 0 25.4n {vdd} {25.3n+wen} {vdd} {25.4n+wen} 0)
RPOL pol_s pol 50
VR1 r1_s 0 pwl(0 0 25.3n 0 25.4n {r1*vdd})
RR1 r1_s rng1 50
VR0 r0_s 0 pwl(0 0 25.3n 0 25.4n {r0*vdd})
RR0 r0_s rng0 50
VHLD hld_s 0 dc 0
RHLD hld_s holdq 50

* record length for the control section
.csparam tstop={tstop}

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(trig) v(pol) v(xip.vb) v(xip.vtri) v(xip.vapex) v(xip.vrest)
+ v(xip.vg) v(xip.vgref) v(vset)
tran 20p $&tstop 0 50p
meas tran vb_lo min v(xip.vb) from=30n to=$&tstop
meas tran vb_hi max v(xip.vb) from=30n to=$&tstop
meas tran vtri_top max v(xip.vtri) from=30n to=$&tstop
meas tran vtri_low min v(xip.vtri) from=30n to=$&tstop
meas tran vapex_at avg v(xip.vapex) from=30n to=$&tstop
meas tran vrest_at avg v(xip.vrest) from=30n to=$&tstop
let vb_kick_mv = 1e3*(vb_hi - vb_lo)
let apex_mv = 1e3*(vtri_top - vapex_at)
let vtri_low_v = vtri_low
let vrest_v = vrest_at
echo "vb_kick_mv = $&vb_kick_mv"
echo "apex_mv = $&apex_mv"
echo "vtri_low_v = $&vtri_low_v"
echo "vrest_v = $&vrest_v"
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(trig) v(pol) v(xip.vgref)-v(xip.vg) v(xip.vtri) v(vset)
.endc
