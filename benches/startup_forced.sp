* PTAT released from a forced zero-current state, supply steady

* supply ramp and bench bias sinks ramped with it
VDD vdda 0 pwl(0 0 1u {vdd})
ICO ibc 0 pwl(0 0 1u 10u)
IOT ibo 0 pwl(0 0 1u 10u)
IAP vapex 0 pwl(0 0 1u 0.3u)
* squarer-unit threshold replica for VAPEX
XMAP vapex vapex vdda vdda sg13_lv_pmos w=5u l=1u

* mid setting: VSET 0.378 V, all finger groups, VTRI at rest (2 pF ramp capacitor)
VGRS vapex vgr0 0.378
RGR vgr0 vgr 50
VTRS vapex vtr0 0.4347
RTR vtr0 vtri 50
XCT vtri 0 cap_cmim w=36.5u l=36.5u
VSG seg0 0 pwl(0 0 1u {vdd})
RSG seg0 seg 50

XPT vk vbl isl ish vdda 0 ptat
* threshold currents into their vref loads, 2.7 and 3.1 times the PTAT resistor
XRSL isl 0 0 rhigh w=0.5u l=493u
XRSH ish 0 0 rhigh w=0.5u l=560u
XO vrep vk vb ibo vdda 0 vbota
XG vtri vgr vb vbl seg seg vrep ibc vg vgref vdda 0 gcore
XCG vg 0 cap_cmim w=4.47u l=4.47u
XCR vgref 0 cap_cmim w=4.47u l=4.47u
XWG vg 0 cparasitic c=10f
XWR vgref 0 cparasitic c=10f

* force the PTAT's gate line to VSS until 2 us, then release it (100 ps edge)
VFR fr0 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0)
RFR fr0 fr 50
XMFR xpt.ng fr 0 0 sg13_lv_nmos w=10u l=0.13u

.options method=gear reltol=1e-4
.save v(vk) v(vb)
.control
set num_threads=1
tran 5n 40u uic
meas tran vk_final find v(vk) at=40u
meas tran vb_final find v(vb) at=40u
let vk_dev = abs(v(vk)/vk_final-1)
let vb_dev = abs(v(vb)/vb_final-1)
meas tran vk_last when vk_dev=0.01 cross=last
meas tran vb_last when vb_dev=0.01 cross=last
if ( vk_last > 0 )
  let ptat_settle_us = max(0, vk_last-2u)*1e6
  echo "ptat_settle_us = $&ptat_settle_us"
else
  echo "the VK settling measure failed"
  quit 1
end
echo "vk_final_v = $&vk_final"
echo "vb_final_v = $&vb_final"
.endc
.end
