* Gaussian core: the rest clamp opened at rest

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

* a core held in the tail (ramp at 2.25 sigma, pair near off like at rest but with the
* triode inside the follower's range), for the rest clamp's gates
BRTcore core_vtr0 0 V=0.25*v(core_vapex)+0.75*v(core_vgr)
RRTcore core_vtr0 core_vtr 50
Xcore_gr core_vtr core_vgr core_vb core_ilift core_fsl core_fsh core_vrep core_ibcore
+ core_vgr1 core_vgref1 vdda 0 gcore
Xcore_cg1 core_vgr1 0 cparasitic c=38f
Xcore_cr1 core_vgref1 0 cparasitic c=38f

* the follower copy, written out at the core's sizes
.include benches/loops/gfollow.cir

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
