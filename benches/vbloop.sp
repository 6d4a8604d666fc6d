* VB replica loop: loop gain broken at VB, low and high VSET in two finger states each

* supply and bench bias sinks standing in for the bias block
VDD vdda 0 {vdd}
IAP vapex 0 0.3u
* squarer-unit threshold replica for VAPEX (diode at its extrapolated-threshold current)
XMAP vapex vapex vdda vdda sg13_lv_pmos w=5u l=1u
* case lo0: VSET 0.29 V, base group only
VGRlo0 vapex vgr0lo0 0.29
RGRlo0 vgr0lo0 vgrlo0 50
VTRlo0 vapex vtr0lo0 0.3335
RTRlo0 vtr0lo0 vtrilo0 50
XCTlo0 vtrilo0 0 cap_cmim w=36.5u l=36.5u
VSGlo0 seg0lo0 0 {0*vdd}
RSGlo0 seg0lo0 seglo0 50
ICOlo0 ibclo0 0 10u
IOTlo0 ibolo0 0 10u
XGlo0 vtrilo0 vgrlo0 vbglo0 vbllo0 seglo0 seglo0 vreplo0 ibclo0 vglo0 vgreflo0 vdda 0 gcore
XCGlo0 vglo0 0 cap_cmim w=4.47u l=4.47u
XCRlo0 vgreflo0 0 cap_cmim w=4.47u l=4.47u
XWGlo0 vglo0 0 cparasitic c=10f
XWRlo0 vgreflo0 0 cparasitic c=10f
* own PTAT per case, so the injections do not meet on one VK node
XPTlo0 vklo0 vbllo0 isllo0 ishlo0 vdda 0 ptat
RSLlo0 isllo0 0 1meg
RSHlo0 ishlo0 0 1meg
XOlo0 vreplo0 vklo0 vbolo0 ibolo0 vdda 0 vbota
* break: DC closed through the inductor, AC injected at the triode gates
LBlo0 vbolo0 vbglo0 1G
CBlo0 vinjlo0 vbglo0 1
VIlo0 vinjlo0 0 dc 0 ac 1
* case lo1: VSET 0.29 V, base and low groups
VGRlo1 vapex vgr0lo1 0.29
RGRlo1 vgr0lo1 vgrlo1 50
VTRlo1 vapex vtr0lo1 0.3335
RTRlo1 vtr0lo1 vtrilo1 50
XCTlo1 vtrilo1 0 cap_cmim w=36.5u l=36.5u
VSGlo1 seg0lo1 0 {1*vdd}
RSGlo1 seg0lo1 seglo1 50
ICOlo1 ibclo1 0 10u
IOTlo1 ibolo1 0 10u
XGlo1 vtrilo1 vgrlo1 vbglo1 vbllo1 seglo1 0 vreplo1 ibclo1 vglo1 vgreflo1 vdda 0 gcore
XCGlo1 vglo1 0 cap_cmim w=4.47u l=4.47u
XCRlo1 vgreflo1 0 cap_cmim w=4.47u l=4.47u
XWGlo1 vglo1 0 cparasitic c=10f
XWRlo1 vgreflo1 0 cparasitic c=10f
* own PTAT per case, so the injections do not meet on one VK node
XPTlo1 vklo1 vbllo1 isllo1 ishlo1 vdda 0 ptat
RSLlo1 isllo1 0 1meg
RSHlo1 ishlo1 0 1meg
XOlo1 vreplo1 vklo1 vbolo1 ibolo1 vdda 0 vbota
* break: DC closed through the inductor, AC injected at the triode gates
LBlo1 vbolo1 vbglo1 1G
CBlo1 vinjlo1 vbglo1 1
VIlo1 vinjlo1 0 dc 0 ac 1
* case hi0: VSET 0.40 V, base and low groups
VGRhi0 vapex vgr0hi0 0.40
RGRhi0 vgr0hi0 vgrhi0 50
VTRhi0 vapex vtr0hi0 0.46
RTRhi0 vtr0hi0 vtrihi0 50
XCThi0 vtrihi0 0 cap_cmim w=36.5u l=36.5u
VSGhi0 seg0hi0 0 {1*vdd}
RSGhi0 seg0hi0 seghi0 50
ICOhi0 ibchi0 0 10u
IOThi0 ibohi0 0 10u
XGhi0 vtrihi0 vgrhi0 vbghi0 vblhi0 seghi0 0 vrephi0 ibchi0 vghi0 vgrefhi0 vdda 0 gcore
XCGhi0 vghi0 0 cap_cmim w=4.47u l=4.47u
XCRhi0 vgrefhi0 0 cap_cmim w=4.47u l=4.47u
XWGhi0 vghi0 0 cparasitic c=10f
XWRhi0 vgrefhi0 0 cparasitic c=10f
* own PTAT per case, so the injections do not meet on one VK node
XPThi0 vkhi0 vblhi0 islhi0 ishhi0 vdda 0 ptat
RSLhi0 islhi0 0 1meg
RSHhi0 ishhi0 0 1meg
XOhi0 vrephi0 vkhi0 vbohi0 ibohi0 vdda 0 vbota
* break: DC closed through the inductor, AC injected at the triode gates
LBhi0 vbohi0 vbghi0 1G
CBhi0 vinjhi0 vbghi0 1
VIhi0 vinjhi0 0 dc 0 ac 1
* case hi1: VSET 0.44 V, all groups
VGRhi1 vapex vgr0hi1 0.44
RGRhi1 vgr0hi1 vgrhi1 50
VTRhi1 vapex vtr0hi1 0.506
RTRhi1 vtr0hi1 vtrihi1 50
XCThi1 vtrihi1 0 cap_cmim w=36.5u l=36.5u
VSGhi1 seg0hi1 0 {1*vdd}
RSGhi1 seg0hi1 seghi1 50
ICOhi1 ibchi1 0 10u
IOThi1 ibohi1 0 10u
XGhi1 vtrihi1 vgrhi1 vbghi1 vblhi1 seghi1 seghi1 vrephi1 ibchi1 vghi1 vgrefhi1 vdda 0 gcore
XCGhi1 vghi1 0 cap_cmim w=4.47u l=4.47u
XCRhi1 vgrefhi1 0 cap_cmim w=4.47u l=4.47u
XWGhi1 vghi1 0 cparasitic c=10f
XWRhi1 vgrefhi1 0 cparasitic c=10f
* own PTAT per case, so the injections do not meet on one VK node
XPThi1 vkhi1 vblhi1 islhi1 ishhi1 vdda 0 ptat
RSLhi1 islhi1 0 1meg
RSHhi1 ishhi1 0 1meg
XOhi1 vrephi1 vkhi1 vbohi1 ibohi1 vdda 0 vbota
* break: DC closed through the inductor, AC injected at the triode gates
LBhi1 vbohi1 vbghi1 1G
CBhi1 vinjhi1 vbghi1 1
VIhi1 vinjhi1 0 dc 0 ac 1
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vb_lo0 = v(vbolo0)
let er_lo0 = 1000*(v(vreplo0)-v(vklo0))
echo "vb_lo0_v = $&vb_lo0"
echo "vrep_err_lo0_mv = $&er_lo0"
let vb_lo1 = v(vbolo1)
let er_lo1 = 1000*(v(vreplo1)-v(vklo1))
echo "vb_lo1_v = $&vb_lo1"
echo "vrep_err_lo1_mv = $&er_lo1"
let vb_hi0 = v(vbohi0)
let er_hi0 = 1000*(v(vrephi0)-v(vkhi0))
echo "vb_hi0_v = $&vb_hi0"
echo "vrep_err_hi0_mv = $&er_hi0"
let vb_hi1 = v(vbohi1)
let er_hi1 = 1000*(v(vrephi1)-v(vkhi1))
echo "vb_hi1_v = $&vb_hi1"
echo "vrep_err_hi1_mv = $&er_hi1"
echo "vk_v = $&v(vklo0)"
ac dec 40 1 1G
set fail = 0
let pmw = 1000
let tlo0 = -v(vbolo0)/v(vbglo0)
let mlo0 = db(tlo0)
let plo0 = 180/pi*cph(tlo0)
meas ac ugf_lo0 when mlo0=0 fall=1
if ugf_lo0 > 0
  meas ac ph_lo0 find plo0 at=ugf_lo0
  let pm_lo0 = 180 + ph_lo0
  if ( pm_lo0 > -1000 )
    echo "pm_lo0_deg = $&pm_lo0"
    if ( pm_lo0 < pmw )
      let pmw = pm_lo0
    end
  else
    set fail = 1
  end
else
  set fail = 1
end
let tlo1 = -v(vbolo1)/v(vbglo1)
let mlo1 = db(tlo1)
let plo1 = 180/pi*cph(tlo1)
meas ac ugf_lo1 when mlo1=0 fall=1
if ugf_lo1 > 0
  meas ac ph_lo1 find plo1 at=ugf_lo1
  let pm_lo1 = 180 + ph_lo1
  if ( pm_lo1 > -1000 )
    echo "pm_lo1_deg = $&pm_lo1"
    if ( pm_lo1 < pmw )
      let pmw = pm_lo1
    end
  else
    set fail = 1
  end
else
  set fail = 1
end
let thi0 = -v(vbohi0)/v(vbghi0)
let mhi0 = db(thi0)
let phi0 = 180/pi*cph(thi0)
meas ac ugf_hi0 when mhi0=0 fall=1
if ugf_hi0 > 0
  meas ac ph_hi0 find phi0 at=ugf_hi0
  let pm_hi0 = 180 + ph_hi0
  if ( pm_hi0 > -1000 )
    echo "pm_hi0_deg = $&pm_hi0"
    if ( pm_hi0 < pmw )
      let pmw = pm_hi0
    end
  else
    set fail = 1
  end
else
  set fail = 1
end
let thi1 = -v(vbohi1)/v(vbghi1)
let mhi1 = db(thi1)
let phi1 = 180/pi*cph(thi1)
meas ac ugf_hi1 when mhi1=0 fall=1
if ugf_hi1 > 0
  meas ac ph_hi1 find phi1 at=ugf_hi1
  let pm_hi1 = 180 + ph_hi1
  if ( pm_hi1 > -1000 )
    echo "pm_hi1_deg = $&pm_hi1"
    if ( pm_hi1 < pmw )
      let pmw = pm_hi1
    end
  else
    set fail = 1
  end
else
  set fail = 1
end
if $fail = 0
  echo "phase_margin_deg = $&pmw"
else
  echo "a loop measure failed"
  quit 1
end
.endc
.end
