* Gaussian core: the signal follower opened in the tail and at the apex

* bias sinks and sigma setting (VSET 0.33 V, below both finger thresholds)
IREFcore core_ibref 0 10u
ICOcore core_ibcore 0 10u
IOTcore core_ibota 0 10u
VVScore core_vset0 0 dc 0.33
RVScore core_vset0 core_vset 50
Xcore_vref core_vset core_vapex core_vgr core_vrest core_segl core_segh core_isegl core_isegh
+ core_ibref vdda 0 vref
Xcore_ptat core_vk core_ilift core_isegl core_isegh vdda 0 ptat
Xcore_ota core_vrep core_vk core_vb core_ibota vdda 0 vbota
VSLcore core_fsl0 0 dc 0
RSLcore core_fsl0 core_fsl 50
VSHcore core_fsh0 0 dc 0
RSHcore core_fsh0 core_fsh 50

* cores held in the tail (ramp at 2.25 sigma, pair near off like at rest but with the
* triode inside the follower's range) and at the apex (ramp at VAPEX)
BRTcore core_vtr0 0 V=0.25*v(core_vapex)+0.75*v(core_vgr)
RRTcore core_vtr0 core_vtr 50
EAPcore core_vta0 0 core_vapex 0 1
RAPcore core_vta0 core_vta 50
Xcore_gr core_vtr core_vgr core_vb core_ilift core_fsl core_fsh core_vrep core_ibcore
+ core_vgr1 core_vgref1 vdda 0 gcore
Xcore_ga core_vta core_vgr core_vbb core_iliftb core_fsl core_fsh core_vrepb core_ibcore
+ core_vga core_vgrefa vdda 0 gcore
* the apex core shares VB through its own lift resistor; its replica is unused
IOTBcore core_ibotb 0 10u
Xcore_ptb core_vkb core_iliftb core_iseglb core_iseghb vdda 0 ptat
Xcore_otb core_vrepb core_vkb core_vbb core_ibotb vdda 0 vbota
RSLBcore core_iseglb 0 1meg
RSHBcore core_iseghb 0 1meg
Xcore_cg1 core_vgr1 0 cparasitic c=38f
Xcore_cr1 core_vgref1 0 cparasitic c=38f
Xcore_cga core_vga 0 cparasitic c=38f
Xcore_cra core_vgrefa 0 cparasitic c=38f

* the follower copy, written out at the core's sizes
.include benches/loops/gfollow.cir

* open-loop copies of the signal follower, in the tail and at the apex: input, bias and load
* taken from the running core
.subckt core_fvfopen in nb ibc pg drv vdda inj drain
Xf in out drain shunt nbc 0 core_gfollow
XPS1 out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS2 out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS3 out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS4 out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS5 out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS6 out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPX drv pgc out 0 sg13_lv_nmos w=100u l=0.2u ng=20
* the shunt gate load that the opened drain no longer sees
XDM dum drain 0 0 sg13_lv_nmos w=240u l=0.3u ng=24
EDM dum 0 out 0 1
* bias lines through buffers, so that no copy's injection reaches another's
EIB ibcc 0 ibc 0 1
ENB nbc 0 nb 0 1
EPG pgc 0 pg 0 1
LB drain shunt 1G
CB inj shunt 1
.ends
Xcore_lr xcore_gr.ts xcore_gr.nb core_ibcore xcore_gr.pg core_vgr1 vdda core_injt core_dt
+ core_fvfopen
VIcore_follower_tail core_injt 0 dc 0 ac 1
Xcore_la xcore_ga.ts xcore_ga.nb core_ibcore xcore_ga.pg core_vga vdda core_inja core_da
+ core_fvfopen
VIcore_follower_apex core_inja 0 dc 0 ac 1

* open-loop copies of the reference follower, beside the tail and the apex core: its input at
* VSS, its own standing source and pair diode, and the signal pair's gate on the diode, that
* device's drain and source held at the running core's levels
.subckt core_rfopen nb ibc xs vg vdda inj drain
Xf 0 out drain shunt nbc 0 core_gfollow
XPT out ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPR1 pg ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPR2 pg ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPR3 pg ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPD pg pg out 0 sg13_lv_nmos w=100u l=0.2u ng=20
XPX vgc pg xsc 0 sg13_lv_nmos w=100u l=0.2u ng=20
EXS xsc 0 xs 0 1
EVG vgc 0 vg 0 1
* the shunt gate load that the opened drain no longer sees
XDM dum drain 0 0 sg13_lv_nmos w=240u l=0.3u ng=24
EDM dum 0 out 0 1
* bias lines through buffers, so that no copy's injection reaches another's
EIB ibcc 0 ibc 0 1
ENB nbc 0 nb 0 1
LB drain shunt 1G
CB inj shunt 1
.ends
Xcore_rr xcore_gr.nb core_ibcore xcore_gr.xs core_vgr1 vdda core_injrt core_drt core_rfopen
VIcore_reference_tail core_injrt 0 dc 0 ac 1
Xcore_ra xcore_ga.nb core_ibcore xcore_ga.xs core_vga vdda core_injra core_dra core_rfopen
VIcore_reference_apex core_injra 0 dc 0 ac 1

* open-loop copy of the rest clamp, opened at the clamp device's gate, with the whole of TS
* written out: squarer held at VREST, triode and finger groups, the signal follower closed
* with its standing sources and pair device. Gates, replica level and pair gate are taken
* from the tail core; the pair is off at rest, so its drain sits on VDDA
.subckt core_clampopen vtri vb gsl gsh vrep ibc nb pg vdda inj clg ts
XQS1 ts vtri vdda vdda sg13_lv_pmos w=5u l=1u
XQS2 ts vtri vdda vdda sg13_lv_pmos w=5u l=1u
XQS3 ts vtri vdda vdda sg13_lv_pmos w=5u l=1u
XQS4 ts vtri vdda vdda sg13_lv_pmos w=5u l=1u
XTS1 ts vb 0 0 sg13_lv_nmos w=0.75u l=1u
XTS2 ts vb 0 0 sg13_lv_nmos w=0.75u l=1u
XTS3 ts vb 0 0 sg13_lv_nmos w=0.75u l=1u
XTS4 ts vb 0 0 sg13_lv_nmos w=0.75u l=1u
XTS5 ts vb 0 0 sg13_lv_nmos w=0.75u l=1u
XTS6 ts gsl 0 0 sg13_lv_nmos w=0.75u l=1u
XTS7 ts gsl 0 0 sg13_lv_nmos w=0.75u l=1u
XTS8 ts gsh 0 0 sg13_lv_nmos w=0.75u l=1u
XTS9 ts gsh 0 0 sg13_lv_nmos w=0.75u l=1u

* clamp
XCB1 vcg ibcc vdda vdda sg13_lv_pmos w=1u l=1u
XCB2 clg ibcc vdda vdda sg13_lv_pmos w=1u l=1u
XCR vcg vcg vrepc 0 sg13_lv_nmos w=2u l=1u
XCS clg vcg ts 0 sg13_lv_nmos w=12u l=1u ng=6
XCC ts gate 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
EVR vrepc 0 vrep 0 1

* signal follower on TS
Xf ts xs ds ds nbc 0 core_gfollow
XPS1 xs ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS2 xs ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS3 xs ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS4 xs ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS5 xs ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS6 xs ibcc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPX vdda pgc xs 0 sg13_lv_nmos w=100u l=0.2u ng=20

* the clamp gate load that the opened node no longer sees
XDM dum clg 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
EDM dum 0 ts 0 1
* bias lines through buffers, so that no copy's injection reaches another's
EIB ibcc 0 ibc 0 1
ENB nbc 0 nb 0 1
EPG pgc 0 pg 0 1
* close the gate to CLG at DC through a buffer, not an inductor: CLG runs on about 0.1 uA,
* and a 1 GH inductor on so high a node costs the sparse solver its precision at ss_cold
EHB hold 0 clg 0 1
RHB hold gate 1meg
CB inj gate 1
.ends
Xcore_cl core_vrest core_vb xcore_gr.gsl xcore_gr.gsh core_vrep core_ibcore xcore_gr.nb
+ xcore_gr.pg vdda core_injc core_clg core_tsr core_clampopen
VIcore_clamp_rest core_injc 0 dc 0 ac 1
