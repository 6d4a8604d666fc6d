* triangle generator: the cascode boost loop opened at its sense input
* The sink output is held at the bottom (lo, 0.25 V) and the top (hi, 0.9 V) of
* the ramp's travel, every segment on the ramp.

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
Xtgslo tgdnlo tgdnlo vdda tggreflo tgvc2lo tgg2lo tgn1dlo tgn1oslo vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 trigen_sink
Xtgalo tgn1dlo tgn1oalo tgg2lo tgpglo vdda 0 trigen_boost
VDNtglo tgdnlo 0 0.25
LBtglo tgn1oslo tgn1oalo 1G
CBtglo tginjlo tgn1oalo 1
VItrigen_boost_lo tginjlo 0 dc 0 ac 1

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
Xtgshi tgdnhi tgdnhi vdda tggrefhi tgvc2hi tgg2hi tgn1dhi tgn1oshi vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 trigen_sink
Xtgahi tgn1dhi tgn1oahi tgg2hi tgpghi vdda 0 trigen_boost
VDNtghi tgdnhi 0 0.9
LBtghi tgn1oshi tgn1oahi 1G
CBtghi tginjhi tgn1oahi 1
VItrigen_boost_hi tginjhi 0 dc 0 ac 1

* whole block held in reset on the spare sink of the lo bank, which also
* brings the block's subcircuits into the netlist
VAPtg tgvapex 0 0.85
VRStg tgvrest 0 0.55
Xtgidle 0 0 0 0 tgvapex tgvrest tgvtri tgramp tgdone tgibreflo vdda 0 trigen
