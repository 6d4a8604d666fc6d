* Local loops: the core's signal follower at rest, at one VSET

* The whole macro rests with no trigger, so VTRI sits where trigen holds it between
* pulses, the finger state is the one vref's comparators pick at this VSET and corner,
* and the pair is off. Two copies of the core, extracted or schematic as the run's
* netlist has it, fed from the resting macro's inputs, carry the loop gain by double
* injection (Middlebrook) between the signal follower's drain and its shunt gates: a
* voltage in one, a current in the other. Two more do the same with the ramp at the edge
* of the pulse. The whole core is copied because at rest the loop reaches beyond the
* follower: the triode node's impedance through the follower's gate, and the bias lines
* IBCORE and NB through the standing sources and the sink. Each copy stays a closed loop
* at DC, so its operating point holds when it comes from a transient. The operating
* point is solved once, for the AC run, and is the run's main cost.
.include ip/osage_pulse_analog.spice
* the core of this run's netlist, split by meas/loops.py and written beside this deck
.include gcore_split.spice

VDD vdda 0 {vdd}

* the macro at rest: bias and VSET through 50 ohm, logic inputs low, range code 0
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
VVS vset_s 0 dc {vset}
RVS vset_s vset 50
RLP lop 0 50
RLN lon 0 50
VRS rst_s 0 {vdd}
RRS rst_s rst_n 50
RTR trig 0 50
RPO pol 0 50
REN en 0 50
RHQ holdq 0 50
RR1 rng1 0 50
RR0 rng0 0 50
CDN done 0 5f
Xm vdda 0 ibias vset lop lon rst_n trig pol en holdq rng1 rng0 done outp outn osage_pulse_analog
RLD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p

* copies beside the resting macro, its inputs through buffers so that the injection stays
* in the copy, each with its own bias sink and the load that VG and VGREF see: one pair at
* rest, one pair with its ramp at VGR = VAPEX - VSET, the edge of the pulse at 3 sigma, where
* the pair carries about 1 % of its peak and the triode node is still near saturation
EVT vtric 0 xm.vtri 0 1
EGR vgrc 0 xm.vgr 0 1
EVB vbc 0 xm.vb 0 1
EVL vblc 0 xm.vbl 0 1
ESL seglc 0 xm.segl 0 1
ESH seghc 0 xm.segh 0 1
ICV ibv 0 10u
ICI ibi 0 10u
ICVE ibve 0 10u
ICIE ibie 0 10u
Xv vtric vgrc vbc vblc seglc seghc vrepv ibv vgv vgrefv vdda 0 gcore_split av=1 ai=0
Xi vtric vgrc vbc vblc seglc seghc vrepi ibi vgi vgrefi vdda 0 gcore_split av=0 ai=1
Xve vgrc vgrc vbc vblc seglc seghc vrepve ibve vgve vgrefve vdda 0 gcore_split av=1 ai=0
Xie vgrc vgrc vbc vblc seglc seghc vrepie ibie vgie vgrefie vdda 0 gcore_split av=0 ai=1
XCGV vgv 0 cparasitic c=38f
XCRV vgrefv 0 cparasitic c=38f
XCGI vgi 0 cparasitic c=38f
XCRI vgrefi 0 cparasitic c=38f
XCGVE vgve 0 cparasitic c=38f
XCRVE vgrefve 0 cparasitic c=38f
XCGIE vgie 0 cparasitic c=38f
XCRIE vgrefie 0 cparasitic c=38f

.control
set num_threads=1
set cases = ( rest edge )
* Take the operating point from the transient from zero at once, on KLU. The DC steps fail
* on the resting macro wherever the finger decisions are high, and a transient that
* follows them stopped with "timestep too small" at tt, -40 C (0.33 V on SPARSE, 0.44 V
* on KLU); from zero it solves there. KLU took 145 s against 373 with SPARSE at ss_cold,
* 0.33 V, with the same margins.
option klu
optran 0 0 0 10n 20u 0

* keep the loop nodes only
save v(xv.mj) v(xv.shunt) i(v.xi.viy) i(v.xi.vix) v(xve.mj) v(xve.shunt) i(v.xie.viy) i(v.xie.vix)
ac dec 40 1 20G

* voltage and current loop gains, then the loop gain
let tv = -v(xv.mj)/v(xv.shunt)
let ti = -i(v.xi.viy)/i(v.xi.vix)
let t_rest = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(xve.mj)/v(xve.shunt)
let ti = -i(v.xie.viy)/i(v.xie.vix)
let t_edge = (tv*ti - 1)/(tv + ti + 2)

let worst_pm_deg = 360
let failed = 0
foreach case $cases
  * find the margin at the unity-gain crossing, the phase folded into one turn
  let m = db(t_{$case})
  let p = 180/pi*cph(t_{$case})
  let u = -1
  meas ac u when m=0 fall=1
  if u > 0
    meas ac q find p at=u
    let pm = 180 + q - 360*floor((q + 180)/360)
    let ugf = u/1e6
    let dc = m[0]
    echo "core_follower_{$case}_dc_gain_db = $&dc"
    echo "core_follower_{$case}_ugf_mhz = $&ugf"
    echo "core_follower_{$case}_pm_deg = $&pm"
    if pm < worst_pm_deg
      let worst_pm_deg = pm
    end
    * a margin beyond half a turn is not a loop's, and the solution is not to be trusted
    if pm > 180
      echo "core_follower_{$case}: margin beyond 180 degrees, loop gain not valid"
      let failed = failed + 1
    end
  else
    echo "core_follower_{$case}: the loop gain does not cross unity"
    let failed = failed + 1
  end
end

if failed > 0
  quit 1
end
echo "worst_pm_deg = $&worst_pm_deg"
.endc
