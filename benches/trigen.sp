osage-pulse triangle generator: range changes, slopes, apex and sink compliance

* Ten ramps 100 ns apart at the lowest VSET, range code 1, 1, 0, 0, 2, 2, 3, 3,
* 0, 0, each code applied one clock before its TRIG as the sequencer does.
.param vset=0.28

* supply
VDDA vdda 0 {vdd}

* bias bank, idle outputs parked on the rails
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
Xbias ibias 0 0 ramp tailen ibtri ibref ibota ibcore ibs2d ibgil ibdrv vdda 0 bias
RPK1 ibota vdda 10k
RPK2 ibcore vdda 10k
RPK3 ibs2d 0 10k
RPK4 ibgil 0 10k
RPK5 ibdrv 0 10k

* references
VVSET vset_s 0 dc {vset}
RVSET vset_s vset 50
* the finger-group thresholds are not read here
ISGL 0 isegl dc 1u
ISGH 0 isegh dc 1u
Xvref vset vapex vgr vrest segl segh isegl isegh ibref vdda 0 vref

* triangle generator under test
Xtg trig rng1 rng0 rst_n vapex vrest vtri ramp done ibtri vdda 0 trigen

* loads: the core's four squarer units on VTRI with their drain held near its rest level,
* the sequencer's synchroniser on DONE, wire loads as in the macro. The squarer's gate
* capacitance falls as it turns off near the apex, which a fixed capacitor would hide.
XSQ1 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ2 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ3 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ4 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
VSQD sqd 0 dc 0.2
XWVT vtri 0 cparasitic c=20f
XWAP vapex 0 cparasitic c=10f
XWRS vrest 0 cparasitic c=10f
XWVG vgr 0 cparasitic c=10f
XWTR trig 0 cparasitic c=15f
XWR1 rng1 0 cparasitic c=15f
XWR0 rng0 0 cparasitic c=15f
XWDN done 0 cparasitic c=15f
XWRP ramp 0 cparasitic c=15f
CDN done 0 5f

* reset released at 2 ns
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50

* triggers at 45.3 + 100 k ns, one clock long
VTRIG trig_s 0 pulse(0 {vdd} 45.3n 0.1n 0.1n 9.9n 100n 10)
RTRIG trig_s trig 50

* range code 1, then 0 at 235.3 ns, 2 at 435.3 ns, 3 at 635.3 ns, 0 at 835.3 ns
VR1 r1_s 0 pwl(0 0 435.3n 0 435.4n {vdd} 835.3n {vdd} 835.4n 0)
RR1 r1_s rng1 50
VR0 r0_s 0 pwl(0 {vdd} 235.3n {vdd} 235.4n 0 635.3n 0 635.4n {vdd} 835.3n {vdd} 835.4n 0)
RR0 r0_s rng0 50

* down sink on its own for the compliance sweep, VTRI forced, the lead node through a copy of the lead resistor
IIBS 0 csib_s dc 10u
RIBS csib_s csib 50
Xcsbank csib 0 0 0 cstail csibtri csibref csibota csibcore csibs2d csibgil csibdrv vdda 0 bias
RCS1 csibref vdda 10k
RCS2 csibota vdda 10k
RCS3 csibcore vdda 10k
RCS4 csibs2d 0 10k
RCS5 csibgil 0 10k
RCS6 csibdrv 0 10k
Xcsbias cspg csibtri csgref csvc2 vdda 0 trigen_bias
Xcssink csvtri cstx vdda csgref csvc2 csg2 csn1d csn1o vdda 0 csa2 csb2 csa3 csb3 csa4 csb4 vdda 0 trigen_sink
Xcsboost csn1d csn1o csg2 cspg vdda 0 trigen_boost
XRCS csvtri cstx 0 rppd w=1u l=48.7u
VCS csvtri 0 dc 0.5
VCA2 csa2 0 dc 0
VCB2 csb2 0 dc {vdd}
VCA3 csa3 0 dc 0
VCB3 csb3 0 dc {vdd}
VCA4 csa4 0 dc 0
VCB4 csb4 0 dc {vdd}

.control
set num_threads=1
save v(vtri) v(vapex) v(vrest) v(ramp) v(done) v(vdda) i(VCS)
tran 20p 1045n 0 50p
let vdd = v(vdda)[0]

set fail = 0
let nramp = 10
let up = vector(10)
let down = vector(10)
let apex = vector(10)
let updown = vector(10)

* measure each ramp's slopes between the 20 % and 80 % crossings of its own swing
let k = 0
while k < nramp
  let t0 = 40n + 100n*k
  let t1 = t0 + 100n
  let ta = t0 + 5n
  let tr = t0 + 90n
  meas tran va avg v(vapex) from=$&ta to=$&tr
  meas tran vr avg v(vrest) from=$&t0 to=$&ta
  let l20 = vr + 0.2*(va - vr)
  let l80 = vr + 0.8*(va - vr)
  let tu20 = -1
  let tu80 = -1
  let td80 = -1
  let td20 = -1
  let vtop = -1
  meas tran tu20 when v(vtri)=$&l20 rise=1 from=$&t0 to=$&t1
  meas tran tu80 when v(vtri)=$&l80 rise=1 from=$&t0 to=$&t1
  meas tran td80 when v(vtri)=$&l80 fall=1 from=$&t0 to=$&t1
  meas tran td20 when v(vtri)=$&l20 fall=1 from=$&t0 to=$&t1
  meas tran vtop max v(vtri) from=$&t0 to=$&t1
  if tu20 < 0 or tu80 < 0 or td80 < 0 or td20 < 0 or vtop < 0
    echo "ramp $&k: a crossing was not found"
    set fail = 1
  else
    let up[k] = 1e-6*(l80 - l20)/(tu80 - tu20)
    let down[k] = 1e-6*(l80 - l20)/(td20 - td80)
    let apex[k] = 1e3*(vtop - va)
    let updown[k] = 200*(up[k] - down[k])/(up[k] + down[k])
    let u = up[k]
    let d = down[k]
    let ud = updown[k]
    let ax = apex[k]
    echo "ramp $&k: up $&u mV/ns, down $&d mV/ns, up/down $&ud %, apex $&ax mV"
  end
  let k = k + 1
end
if $fail = 1
  quit 1
end

* report each slope and the worst of every figure
let code = vector(4)
let code[0] = 3
let code[1] = 1
let code[2] = 5
let code[3] = 7
let j = 0
while j < 4
  let u = up[code[j]]
  let d = down[code[j]]
  echo "up_mv_ns_code$&j = $&u"
  echo "down_mv_ns_code$&j = $&d"
  let j = j + 1
end
let fvs = vector(8)
let j = 0
while j < 4
  let first = 2*j + 2
  let second = first + 1
  let fvs[2*j] = 100*abs(up[first]/up[second] - 1)
  let fvs[2*j+1] = 100*abs(down[first]/down[second] - 1)
  let fu = fvs[2*j]
  let fd = fvs[2*j+1]
  echo "change $&j: first against second, up $&fu %, down $&fd %"
  let j = j + 1
end
let first_vs_second_pct = vecmax(fvs)
let updown_pct = vecmax(abs(updown))
let apex_mv = vecmax(apex)
let apex_low_mv = vecmin(apex)
echo "first_vs_second_pct = $&first_vs_second_pct"
echo "updown_pct = $&updown_pct"
echo "apex_mv = $&apex_mv"
echo "apex_low_mv = $&apex_low_mv"

* find the VTRI level where the sink current falls 1 % below its mid-swing value, per code
let vmid = 0.5*(va + vr)
set vmidv = "$&vmid"
set vddv = "$&vdd"
foreach code 0 1 2 3
  if $code = 0
    alter VCA2 dc = $vddv
    alter VCB2 dc = 0
    alter VCA3 dc = $vddv
    alter VCB3 dc = 0
    alter VCA4 dc = $vddv
    alter VCB4 dc = 0
  end
  if $code = 1
    alter VCA4 dc = 0
    alter VCB4 dc = $vddv
  end
  if $code = 2
    alter VCA3 dc = 0
    alter VCB3 dc = $vddv
  end
  if $code = 3
    alter VCA2 dc = 0
    alter VCB2 dc = $vddv
  end
  dc VCS 0 $vddv 2m
  let isink = -i(VCS)
  let im = -1
  let vc = -1
  meas dc im find isink at=$vmidv
  let target = 0.99*im
  meas dc vc when isink=$&target rise=1
  if im < 0 or vc < 0
    echo "code $code: no compliance crossing"
    quit 1
  end
  echo "compliance_v_code$code = $&vc"
end
.endc
.end
