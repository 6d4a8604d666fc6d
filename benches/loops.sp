osage-pulse local feedback loops

* Each local feedback amplifier is opened where its loop closes: DC closed
* through a large inductor, AC injected through a large capacitor. The worst
* phase margin over all of them is the row's figure.
VDD vdda 0 {vdd}
.include benches/loops/core.cir
.include benches/loops/trigen.cir

.control
set num_threads=1
op
let ts_tail = v(xcore_gr.ts)
let ts_apex = v(xcore_ga.ts)
echo "ts_tail_v = $&ts_tail"
echo "ts_apex_v = $&ts_apex"
let tgoff_lo = 1e3*(v(tgn1oslo) - v(tgn1dlo))
let tgoff_hi = 1e3*(v(tgn1oshi) - v(tgn1dhi))
echo "trigen_boost_lo_offset_mv = $&tgoff_lo"
echo "trigen_boost_hi_offset_mv = $&tgoff_hi"
ac dec 40 1 20G

* loop gain of each case, from its injection back to the opened node
let t1 = -v(core_dt)/v(xcore_lr.shunt)
let t2 = -v(core_da)/v(xcore_la.shunt)
let t3 = -v(tgn1oslo)/v(tgn1oalo)
let t4 = -v(tgn1oshi)/v(tgn1oahi)
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let m4 = db(t4)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
let p4 = 180/pi*cph(t4)

* margin at each unity-gain crossing
let u1 = -1
let u2 = -1
let u3 = -1
let u4 = -1
meas ac u1 when m1=0 fall=1
meas ac u2 when m2=0 fall=1
meas ac u3 when m3=0 fall=1
meas ac u4 when m4=0 fall=1
if (u1 > 0) & (u2 > 0) & (u3 > 0) & (u4 > 0)
  meas ac q1 find p1 at=u1
  meas ac q2 find p2 at=u2
  meas ac q3 find p3 at=u3
  meas ac q4 find p4 at=u4
  let core_follower_tail_pm_deg = 180 + q1
  let core_follower_apex_pm_deg = 180 + q2
  let trigen_boost_lo_pm_deg = 180 + q3
  let trigen_boost_hi_pm_deg = 180 + q4
  let core_follower_tail_ugf_mhz = u1/1e6
  let core_follower_apex_ugf_mhz = u2/1e6
  let trigen_boost_lo_ugf_mhz = u3/1e6
  let trigen_boost_hi_ugf_mhz = u4/1e6
  echo "core_follower_tail_ugf_mhz = $&core_follower_tail_ugf_mhz"
  echo "core_follower_apex_ugf_mhz = $&core_follower_apex_ugf_mhz"
  echo "trigen_boost_lo_ugf_mhz = $&trigen_boost_lo_ugf_mhz"
  echo "trigen_boost_hi_ugf_mhz = $&trigen_boost_hi_ugf_mhz"
  echo "core_follower_tail_pm_deg = $&core_follower_tail_pm_deg"
  echo "core_follower_apex_pm_deg = $&core_follower_apex_pm_deg"
  echo "trigen_boost_lo_pm_deg = $&trigen_boost_lo_pm_deg"
  echo "trigen_boost_hi_pm_deg = $&trigen_boost_hi_pm_deg"
  let margins = vector(4)
  let margins[0] = core_follower_tail_pm_deg
  let margins[1] = core_follower_apex_pm_deg
  let margins[2] = trigen_boost_lo_pm_deg
  let margins[3] = trigen_boost_hi_pm_deg
  let worst_pm_deg = vecmin(margins)
  echo "worst_pm_deg = $&worst_pm_deg"
else
  echo "a loop gain does not cross unity"
  quit 1
end
.endc
.end
