* Local loops of the blocks, each at fixed points

* Each local feedback amplifier is opened where its loop closes: DC closed
* through a large inductor (the rest clamp, on a node of about 0.1 uA, through a
* buffer instead), AC injected through a large capacitor. The worst phase
* margin over all of them is this run's figure.
VDD vdda 0 {vdd}
.include benches/loops/core.cir
.include benches/loops/trigen.cir
.include benches/loops/vref.cir

.control
set num_threads=1
* KLU: on SPARSE the DC steps fail at ss, 1.08 V, -40 C (crossings), and the transient
* fallback leaves the inductors that close the loops at DC open; on KLU dynamic gmin
* stepping solves there
option klu
set loops = ( core_clamp_rest trigen_boost_lo trigen_boost_hi vref_apex vref_rest_lo vref_rest_hi )
op
let ts_tail = v(xcore_gr.ts)
let ts_rest = v(core_tsr)
echo "ts_tail_v = $&ts_tail"
echo "ts_rest_v = $&ts_rest"
let clamp_rest = 1e6*@n.xcore_cl.xcc.nsg13_lv_nmos[ids]
echo "core_clamp_rest_ua = $&clamp_rest"
let tgoff_lo = 1e3*(v(tgn1oslo) - v(tgn1dlo))
let tgoff_hi = 1e3*(v(tgn1oshi) - v(tgn1dhi))
echo "trigen_boost_lo_offset_mv = $&tgoff_lo"
echo "trigen_boost_hi_offset_mv = $&tgoff_hi"
let vrest_lo = v(xvf_rlo.vrest)
let vrest_hi = v(xvf_rhi.vrest)
echo "vref_vrest_lo_v = $&vrest_lo"
echo "vref_vrest_hi_v = $&vrest_hi"

* keep the loop nodes only
save v(core_clg) v(xcore_cl.gate) v(tgn1oslo) v(tgn1oalo)
+ v(tgn1oshi) v(tgn1oahi) v(vf_apex) v(vf_sense) v(vf_o1blo) v(vf_drivelo) v(vf_o1bhi)
+ v(vf_drivehi)
ac dec 40 1 20G

* loop gain of each case, from its injection back to the opened node
let t_core_clamp_rest = -v(core_clg)/v(xcore_cl.gate)
let t_trigen_boost_lo = -v(tgn1oslo)/v(tgn1oalo)
let t_trigen_boost_hi = -v(tgn1oshi)/v(tgn1oahi)
let t_vref_apex = -v(vf_apex)/v(vf_sense)
let t_vref_rest_lo = -v(vf_o1blo)/v(vf_drivelo)
let t_vref_rest_hi = -v(vf_o1bhi)/v(vf_drivehi)

let worst_pm_deg = 360
let failed = 0
foreach loop $loops
  * find the margin at the unity-gain crossing
  let m = db(t_{$loop})
  let p = 180/pi*cph(t_{$loop})
  let u = -1
  meas ac u when m=0 fall=1
  if u > 0
    meas ac q find p at=u
    * fold the unwrapped phase into one turn before taking the margin
    let pm = 180 + q - 360*floor((q + 180)/360)
    let ugf = u/1e6
    echo "{$loop}_ugf_mhz = $&ugf"
    echo "{$loop}_pm_deg = $&pm"
    if pm < worst_pm_deg
      let worst_pm_deg = pm
    end
    * fail a margin that leads by more than half a turn: the loop gain there is not a
    * loop's, and the solution is not to be trusted
    if pm > 180
      echo "$loop: margin beyond 180 degrees, loop gain not valid"
      let failed = failed + 1
    end
  else
    echo "$loop: the loop gain does not cross unity"
    let failed = failed + 1
  end
end

if failed > 0
  quit 1
end
echo "worst_pm_deg = $&worst_pm_deg"
.endc
.end
