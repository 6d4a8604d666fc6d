osage-pulse finger switch: VSET crosses the low finger threshold; the core fires 20 ns, 200 ns, 1 us and 2.5 us after the switch

* The core alone (core_blocks.inc) at code 0. An operating point first reads the low finger
* threshold, the PTAT reference on ISEGL that vref compares VSET with (it moves with the
* comparator's state, so it is read once, with VSET below it). VSET then steps at tstep from
* 25 mV below that threshold to 25 mV above it, across the comparator's hysteresis (3 %) at
* every corner and temperature. A second run holds VSET above from the start (tstep < 0):
* its one pulse is the settled sigma that each pulse after the switch is compared with
* (meas.post switch).
.include benches/core_blocks.inc

.param tstep=5n vth=0.38
BVSET vset_s 0 V = {vth} - 25m + 50m*(time > {tstep})

* reset released at 2 ns, code 0. SEGL may toggle a few times before it settles, so the
* triggers are timed from its last rise: TM counts nanoseconds while SEGL is above half the
* supply and falls to zero whenever SEGL is below it, and TRIG is high 10 ns from TM = 20,
* 200, 1000 and 2500
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50
BTM 0 tm I = (v(segl) > {vdd/2}) ? 1m*(time > 0) : -v(tm)
CTM tm 0 1p
RTM tm 0 1e12
.func win(x, a) {min(1, max(0, (x - a)/0.1)) - min(1, max(0, (x - a - 10)/0.1))}
BTRIG trig_s 0 V = {vdd}*(win(v(tm), 20) + win(v(tm), 200) + win(v(tm), 1000) + win(v(tm), 2500))
RTRIG trig_s trig 50
VRNG rng_s 0 dc 0
RRNG1 rng_s rng1 50
RRNG0 rng_s rng0 50
VEN en_s 0 dc 0
REN en_s en 50


.control
set num_threads=1
save v(vg) v(vgref) v(vtri) v(vb) v(trig) v(segl) v(vset) v(isegl) v(tm)
op
let th = v(isegl)
set thv = "$&th"
echo "threshold_v = $&th"
alterparam vth = $thv
reset
* 100 ps steps at most: a 4 ns Gaussian takes 80 or more points over +-2 sigma
tran 20p 2900n 0 100p
meas tran vset_before find v(vset) at=3n
meas tran vset_after find v(vset) at=30n
meas tran vb_first find v(vb) when v(tm)=20 rise=1
meas tran vb_last find v(vb) when v(tm)=2500 rise=1
echo "vset_before_v = $&vset_before"
echo "vset_after_v = $&vset_after"
let vb_move_mv = 1e3*(vb_last - vb_first)
echo "vb_move_first_to_last_mv = $&vb_move_mv"
set vbfirst = "$&vb_first"
wrdata wave.txt v(vgref)-v(vg) v(vtri) v(trig) v(segl)
alterparam tstep=-1n
reset
tran 20p 110n 0 100p
meas tran vset_ref find v(vset) at=30n
meas tran vb_ref find v(vb) when v(tm)=20 rise=1
let vb_err_first_mv = 1e3*($vbfirst - vb_ref)
echo "vset_ref_v = $&vset_ref"
echo "vb_error_first_mv = $&vb_err_first_mv"
wrdata wave_ref.txt v(vgref)-v(vg) v(vtri) v(trig) v(segl)
.endc
.end
