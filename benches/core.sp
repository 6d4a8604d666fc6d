osage-pulse Gaussian core at the 4 ns setting

.include benches/core_blocks.inc

* code 0, VSET for 4.0 ns at tt
.param vset=0.356

* sigma setting, through 50 ohm in core_blocks.inc
VVSET vset_s 0 dc {vset}

* reset released at 2 ns, code 0, one trigger at 35.3 ns (100 ps edges)
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50
VTRIG trig_s 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0)
RTRIG trig_s trig 50
VRNG rng_s 0 dc 0
RRNG1 rng_s rng1 50
RRNG0 rng_s rng0 50
VEN en_s 0 dc 0
REN en_s en 50

.control
set num_threads=1
save v(vg) v(vgref) v(vtri) v(vb) v(vapex) v(vrest) v(xgcore.ts) v(trig)
tran 20p 110n 0 50p
meas tran vb_lo min v(vb) from=30n to=110n
meas tran vb_hi max v(vb) from=30n to=110n
meas tran vtri_top max v(vtri) from=30n to=110n
meas tran vtri_low min v(vtri) from=30n to=110n
meas tran vapex_at avg v(vapex) from=30n to=110n
meas tran vrest_at avg v(vrest) from=30n to=110n
meas tran ts_rest find v(xgcore.ts) at=32n
let vb_kick_mv = 1e3*(vb_hi - vb_lo)
let apex_mv = 1e3*(vtri_top - vapex_at)
echo "vb_kick_mv = $&vb_kick_mv"
echo "apex_mv = $&apex_mv"
echo "vtri_low_v = $&vtri_low"
echo "vrest_v = $&vrest_at"
echo "ts_rest_v = $&ts_rest"
wrdata wave.txt v(vgref)-v(vg) v(vtri) v(trig)
.endc
.end
