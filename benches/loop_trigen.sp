osage-pulse triangle generator: cascode boost loop

* Loop broken at the boost amplifier's sense input: DC closed through the
* inductor, AC injected through the capacitor. The sink output is held at the
* bottom (lo, 0.25 V) and the top (hi, 0.9 V) of the ramp's travel, every
* segment on the ramp.

* supply
VDDA vdda 0 {vdd}

* case lo: own bias bank, so the two injections never meet on a bias line
IIBtglo 0 tgiblo_s dc 10u
RIBtglo tgiblo_s tgiblo 50
Xtgbblo tgiblo 0 0 0 tgtaillo tgibtrilo tgibreflo tgibotalo tgibcorelo tgibs2dlo tgibgillo tgibdrvlo vdda 0 bias
RPKtg2lo tgibotalo vdda 10k
RPKtg3lo tgibcorelo vdda 10k
RPKtg4lo tgibs2dlo 0 10k
RPKtg5lo tgibgillo 0 10k
RPKtg6lo tgibdrvlo 0 10k
Xtgblo tgpglo tgibtrilo tggreflo tgvc2lo vdda 0 trigen_bias
Xtgslo tgdnlo vdda tggreflo tgvc2lo tgg2lo tgn1dlo tgn1oslo vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 trigen_sink
Xtgalo tgn1dlo tgn1oalo tgg2lo tgpglo vdda 0 trigen_boost
VDNtglo tgdnlo 0 0.25
LBtglo tgn1oslo tgn1oalo 1G
CBtglo tginjlo tgn1oalo 1
VItglo tginjlo 0 dc 0 ac 1

* case hi: own bias bank, so the two injections never meet on a bias line
IIBtghi 0 tgibhi_s dc 10u
RIBtghi tgibhi_s tgibhi 50
Xtgbbhi tgibhi 0 0 0 tgtailhi tgibtrihi tgibrefhi tgibotahi tgibcorehi tgibs2dhi tgibgilhi tgibdrvhi vdda 0 bias
RPKtg1hi tgibrefhi vdda 10k
RPKtg2hi tgibotahi vdda 10k
RPKtg3hi tgibcorehi vdda 10k
RPKtg4hi tgibs2dhi 0 10k
RPKtg5hi tgibgilhi 0 10k
RPKtg6hi tgibdrvhi 0 10k
Xtgbhi tgpghi tgibtrihi tggrefhi tgvc2hi vdda 0 trigen_bias
Xtgshi tgdnhi vdda tggrefhi tgvc2hi tgg2hi tgn1dhi tgn1oshi vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 trigen_sink
Xtgahi tgn1dhi tgn1oahi tgg2hi tgpghi vdda 0 trigen_boost
VDNtghi tgdnhi 0 0.9
LBtghi tgn1oshi tgn1oahi 1G
CBtghi tginjhi tgn1oahi 1
VItghi tginjhi 0 dc 0 ac 1

* whole block held in reset on the spare sink of the lo bank, which also
* brings the block's subcircuits into the netlist
VAPtg tgvapex 0 0.85
VRStg tgvrest 0 0.55
Xtgidle 0 0 0 0 tgvapex tgvrest tgvtri tgramp tgdone tgibreflo vdda 0 trigen

.control
set num_threads=1
op
let tgoff_lo = 1e3*(v(tgn1oslo) - v(tgn1dlo))
let tgoff_hi = 1e3*(v(tgn1oshi) - v(tgn1dhi))
echo "trigen_boost_lo_offset_mv = $&tgoff_lo"
echo "trigen_boost_hi_offset_mv = $&tgoff_hi"
ac dec 40 1 10G

* phase margin of each case at its unity-gain crossing
set tgfail = 0
let tgworst = 1000
let tglo = -v(tgn1oslo)/v(tgn1oalo)
let tgmlo = db(tglo)
let tgplo = 180/pi*cph(tglo)
let tgugf_lo = -1
meas ac tgugf_lo when tgmlo=0 fall=1
if tgugf_lo > 0
  meas ac tgph_lo find tgplo at=tgugf_lo
  let trigen_boost_lo_pm = 180 + tgph_lo
  let tgf_lo = tgugf_lo/1e6
  echo "trigen_boost_lo_ugf_mhz = $&tgf_lo"
  echo "trigen_boost_lo_pm_deg = $&trigen_boost_lo_pm"
  if trigen_boost_lo_pm < tgworst
    let tgworst = trigen_boost_lo_pm
  end
else
  set tgfail = 1
end
let tghi = -v(tgn1oshi)/v(tgn1oahi)
let tgmhi = db(tghi)
let tgphi = 180/pi*cph(tghi)
let tgugf_hi = -1
meas ac tgugf_hi when tgmhi=0 fall=1
if tgugf_hi > 0
  meas ac tgph_hi find tgphi at=tgugf_hi
  let trigen_boost_hi_pm = 180 + tgph_hi
  let tgf_hi = tgugf_hi/1e6
  echo "trigen_boost_hi_ugf_mhz = $&tgf_hi"
  echo "trigen_boost_hi_pm_deg = $&trigen_boost_hi_pm"
  if trigen_boost_hi_pm < tgworst
    let tgworst = trigen_boost_hi_pm
  end
else
  set tgfail = 1
end
if $tgfail = 0
  echo "worst_pm_deg = $&tgworst"
else
  echo "a trigen loop measure failed"
  quit 1
end
.endc
.end
