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

* open-loop copies of the signal follower, in the tail and at the apex: input, bias and load
* taken from the running core. The follower (gfollow in ip/gcore.spice), the pair device and
* the standing sources are written out here at the core's sizes, so that the copy stands
* whether the core is its schematic or its extracted layout; tests/test_loops_copy.py holds
* them equal to ip/gcore.spice
.subckt core_fvfopen in nb ibc pg drv vdda inj drain
XMN drain nb 0 0 sg13_lv_nmos w=128u l=4u ng=16
XMF drain in out out sg13_lv_pmos w=64u l=0.5u ng=8
XMS out shunt 0 0 sg13_lv_nmos w=240u l=0.3u ng=24
XRZ drain dz 0 rppd w=0.5u l=15u
XCD dz 0 cap_cmim w=10u l=10u
XPS1 out ibc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS2 out ibc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS3 out ibc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS4 out ibc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS5 out ibc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPS6 out ibc vdda vdda sg13_lv_pmos w=96u l=1u ng=10
XPX drv pg out 0 sg13_lv_nmos w=100u l=0.2u ng=20
* the shunt gate load that the opened drain no longer sees
XDM dum drain 0 0 sg13_lv_nmos w=240u l=0.3u ng=24
EDM dum 0 out 0 1
LB drain shunt 1G
CB inj shunt 1
.ends
Xcore_lr xcore_gr.ts xcore_gr.nb core_ibcore xcore_gr.pg core_vgr1 vdda core_injt core_dt
+ core_fvfopen
VIRcore core_injt 0 dc 0 ac 1
Xcore_la xcore_ga.ts xcore_ga.nb core_ibcore xcore_ga.pg core_vga vdda core_inja core_da
+ core_fvfopen
VIAcore core_inja 0 dc 0 ac 1
