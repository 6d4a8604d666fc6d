* Local loops: the core's signal and reference followers, opened in copies of the core

* Copies of this run's core, extracted or schematic as the run's netlist has it, split by
* meas/loops.py between each follower device's drain fingers and its drain node (a point
* that the whole loop passes, the shunt and its Miller branch closed inside the loop). They
* take the levels of the whole macro resting at this VSET (rest.inc), as .params: VGR, VB,
* VBL and the finger decisions as the macro holds them, VTRI at the macro's rest level or held
* on the pulse's ramp. Each state has four copies, for the loop gain of each follower by
* double injection (Middlebrook), a voltage in one copy and a current in the other. The
* whole core is copied because the loop reaches beyond the follower: the triode node's
* impedance through the signal follower's gate, the pair's gate in the reference
* follower's, and the bias lines IBCORE and NB. Each copy takes its inputs through 50 ohm of its
* own, so that no copy's injection reaches another's, and has its own bias sink, at the
* current that the resting macro's bias block gives IBCORE.
.include gcore_split.spice

VDD vdda 0 {vdd}
VGR vgr 0 {vgr}
VB vb 0 {vb}
VBL vbl 0 {vbl}
VSL segl 0 {segl}
VSH segh 0 {segh}
* the resting macro's follower outputs, for the check of the resting copies
VXS xs_macro 0 {xs}
VXR xr_macro 0 {xr}

* VTRI: at rest; over the pulse's edge, which the ramp crosses on both sides of every
* pulse (VAPEX - VSET, VGR, is 3 sigma); in the tail (2.25 sigma); at the apex
VTREST vt_rest 0 {vtri}
VTE105 vt_e105 0 {vapex - 1.05*vset}
VTE100 vt_e100 0 {vapex - 1.00*vset}
VTE095 vt_e095 0 {vapex - 0.95*vset}
VTE090 vt_e090 0 {vapex - 0.90*vset}
VTTAIL vt_tail 0 {vapex - 0.75*vset}
VTAPEX vt_apex 0 {vapex}

* one copy: its inputs through 50 ohm each from the levels above, its own bias sink and the
* load that VG and VGREF see
.subckt fcopy vtri vgr vb vbl segl segh vdda avs=0 ais=0 avr=0 air=0
RTR vtri vtric 50
RGR vgr vgrc 50
RB vb vbc 50
RBL vbl vblc 50
RSL segl seglc 50
RSH segh seghc 50
ISK ib 0 {ibcore}
X vtric vgrc vbc vblc seglc seghc vrep ib vg vgref vdda 0 gcore_split avs={avs} ais={ais}
+ avr={avr} air={air}
XCG vg 0 cparasitic c=38f
XCR vgref 0 cparasitic c=38f
.ends fcopy

* one state: signal follower (s) and reference follower (r), voltage (v) and current (i)
.subckt fstate vtri vgr vb vbl segl segh vdda
Xsv vtri vgr vb vbl segl segh vdda fcopy avs=1
Xsi vtri vgr vb vbl segl segh vdda fcopy ais=1
Xrv vtri vgr vb vbl segl segh vdda fcopy avr=1
Xri vtri vgr vb vbl segl segh vdda fcopy air=1
.ends fstate

Xrest vt_rest vgr vb vbl segl segh vdda fstate
Xe105 vt_e105 vgr vb vbl segl segh vdda fstate
Xe100 vt_e100 vgr vb vbl segl segh vdda fstate
Xe095 vt_e095 vgr vb vbl segl segh vdda fstate
Xe090 vt_e090 vgr vb vbl segl segh vdda fstate
Xtail vt_tail vgr vb vbl segl segh vdda fstate
Xapex vt_apex vgr vb vbl segl segh vdda fstate

.control
set num_threads=1
set states = ( rest e105 e100 e095 e090 tail apex )
set followers = ( s r )
option klu
op
* the resting copies must sit where the resting macro's core does
let xs_rest_offset_mv = 1e3*(v(xrest.xsv.x.xs) - v(xs_macro))
let xr_rest_offset_mv = 1e3*(v(xrest.xrv.x.xr) - v(xr_macro))
echo "xs_rest_offset_mv = $&xs_rest_offset_mv"
echo "xr_rest_offset_mv = $&xr_rest_offset_mv"
foreach state $states
  let xs = v(x{$state}.xsv.x.xs)
  echo "xs_{$state}_v = $&xs"
end
let failed = 0
if abs(xs_rest_offset_mv) > 5
  echo "the resting signal copy is not where the macro's core rests"
  let failed = failed + 1
end
if abs(xr_rest_offset_mv) > 5
  echo "the resting reference copy is not where the macro's core rests"
  let failed = failed + 1
end
if failed > 0
  quit 1
end

* keep the loop nodes only
foreach state $states
  foreach f $followers
    save v(x{$state}.x{$f}v.x.mj{$f}) v(x{$state}.x{$f}v.x.mx{$f}) i(v.x{$state}.x{$f}i.x.viy{$f}) i(v.x{$state}.x{$f}i.x.vix{$f})
  end
end
ac dec 40 1k 10G

* the op's vectors stay in its plot
let failed = 0
let worst_pm_deg = 360
foreach state $states
  foreach f $followers
    * voltage and current loop gains, then the loop gain, and its margin at the crossing,
    * the phase folded into one turn
    let tv = -v(x{$state}.x{$f}v.x.mj{$f})/v(x{$state}.x{$f}v.x.mx{$f})
    let ti = -i(v.x{$state}.x{$f}i.x.viy{$f})/i(v.x{$state}.x{$f}i.x.vix{$f})
    let t = (tv*ti - 1)/(tv + ti + 2)
    let m = db(t)
    let p = 180/pi*cph(t)
    let u = -1
    meas ac u when m=0 fall=1
    if u > 0
      meas ac q find p at=u
      let pm = 180 + q - 360*floor((q + 180)/360)
      let ugf = u/1e6
      let lf = m[0]
      echo "core_{$f}_{$state}_gain_1k_db = $&lf"
      echo "core_{$f}_{$state}_ugf_mhz = $&ugf"
      echo "core_{$f}_{$state}_pm_deg = $&pm"
      if pm < worst_pm_deg
        let worst_pm_deg = pm
      end
      * a margin beyond half a turn is not a loop's, and the solution is not to be trusted
      if pm > 180
        echo "core_{$f}_{$state}: margin beyond 180 degrees, loop gain not valid"
        let failed = failed + 1
      end
    else
      echo "core_{$f}_{$state}: the loop gain does not cross unity"
      let failed = failed + 1
    end
  end
end

if failed > 0
  quit 1
end
echo "worst_pm_deg = $&worst_pm_deg"
.endc
