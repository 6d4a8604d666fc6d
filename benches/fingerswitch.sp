osage-pulse finger switch: VSET steps across the low finger threshold, pulses 20 ns and 200 ns later

.param r1=1 r0=0 wen=120n tb=205.3n tstop=330n

.include ip/osage_pulse_analog.spice

* supply
VDDA vdda 0 {vdd}

* macro under test
Xip vdda 0 ibias vset lop lon rst_n trig pol en holdq rng1 rng0 done outp outn
+ osage_pulse_analog

* bias current and sigma setting, through 50 ohm
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
* VSET steps at 3 ns from 25 mV below to 25 mV above the low finger threshold, taken as
* linear in temperature between its measured values at ss_cold and ff_hot (0.279 and
* 0.491 V); its own hysteresis is 3 %
BVSET vset_s 0 V=0.279 + 1.696m*(temper + 40) - 25m + 50m*(time > 3n)
RVSET vset_s vset 50

* LO: 915 MHz, 200 mV peak differential, 20 ns envelope ramp, through 50 ohm
BLOP lop_s 0 V = 0.1*min(time/20n, 1)*sin(2*3.14159265358979*915e6*time)
BLON lon_s 0 V = -0.1*min(time/20n, 1)*sin(2*3.14159265358979*915e6*time)
RLOP lop_s lop 50
RLON lon_s lon 50

* reset released at 2 ns, as the sequencer's is
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50

* loads: 100 ohm differential and 0.3 pF each side; DONE into the sequencer's synchroniser
RLOAD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p
CDONE done 0 5f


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
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) v(lop) v(lon) v(trig) v(pol) v(xip.vb) v(xip.vtri) v(xip.vapex) v(xip.vrest)
+ v(xip.vg) v(xip.vgref) v(vset) v(xip.segl)
tran 20p $&tstop 0 50p
meas tran vb_lo min v(xip.vb) from=30n to=$&tstop
meas tran vb_hi max v(xip.vb) from=30n to=$&tstop
meas tran vtri_top max v(xip.vtri) from=30n to=$&tstop
meas tran vtri_low min v(xip.vtri) from=30n to=$&tstop
meas tran vapex_at avg v(xip.vapex) from=30n to=$&tstop
meas tran vrest_at avg v(xip.vrest) from=30n to=$&tstop
let vb_swing_mv = 1e3*(vb_hi - vb_lo)
let apex_mv = 1e3*(vtri_top - vapex_at)
let vtri_low_v = vtri_low
let vrest_v = vrest_at
echo "vb_swing_mv = $&vb_swing_mv"
echo "apex_mv = $&apex_mv"
echo "vtri_low_v = $&vtri_low_v"
echo "vrest_v = $&vrest_v"
meas tran vset_before find v(vset) at=2.5n
meas tran vset_after find v(vset) at=30n
meas tran segl_switch_ns when v(xip.segl)=$&vhalf rise=1
meas tran vb_first find v(xip.vb) at=35n
meas tran vb_second find v(xip.vb) at=215n
meas tran vb_final find v(xip.vb) at=325n
let switch_ns = segl_switch_ns*1e9
let vb_step_first_mv = 1e3*(vb_first - vb_final)
let vb_step_second_mv = 1e3*(vb_second - vb_final)
echo "vset_before_v = $&vset_before"
echo "vset_after_v = $&vset_after"
echo "switch_ns = $&switch_ns"
let first_after_ns = 35.3 - switch_ns
let second_after_ns = 215.3 - switch_ns
echo "first_fire_after_switch_ns = $&first_after_ns"
echo "second_fire_after_switch_ns = $&second_after_ns"
echo "vb_error_first_mv = $&vb_step_first_mv"
echo "vb_error_second_mv = $&vb_step_second_mv"
wrdata wave.txt v(outp)-v(outn) v(lop)-v(lon) v(trig) v(pol) v(xip.vgref)-v(xip.vg) v(xip.vtri) v(vset)
.endc

