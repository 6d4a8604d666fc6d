* vref: the apex and rest amplifiers opened at their gain devices' gates
* Each case holds its own vref copy, bias bank and triangle generator. The generator is
* held in reset, so VREST carries the ramp capacitor through the hold switch, its heaviest
* load; VAPEX and VGR carry the comparator and replica squarer gates.

* vref written out at its schematic's sizes with two gates on their own nets: the replica's
* (SENSE, VAPEX in the block) and the rest amplifier's output device's (DRIVE, o1b in the
* block); tests/test_loops_copy.py holds it equal to ip/vref.spice
.subckt vref_split VSET VAPEX VGR VREST SEGL SEGH ISEGL ISEGH IBREF VDDA VSS
+ SENSE drep o1b DRIVE

* bias mirror
XPB IBREF IBREF VDDA VDDA sg13_lv_pmos w=20u l=2u ng=20

* replica threshold
XPT cmp IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XNA drep drep VSS VSS sg13_lv_nmos w=3u l=1u ng=6
XNB cmp drep VSS VSS sg13_lv_nmos w=6.5u l=1u ng=13
XMR drep SENSE VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1

* apex output stage
XMY VAPEX cmp VSS VSS sg13_lv_nmos w=32u l=1u ng=8
XPA VAPEX IBREF VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16
XCM cmp cmz cap_cmim w=18u l=18u
XRM cmz VAPEX VSS rppd w=0.5u l=40u
XCA VAPEX VSS cap_cmim w=18u l=18u

* rest divider and replica gate tap
XR3 VAPEX vp VSS rhigh w=1u l=349.9u
XR4 vp VSS VSS rhigh w=1u l=304.3u
XR1 VSET vn VSS rhigh w=1u l=304.3u
XR2 vn VREST VSS rhigh w=1u l=349.9u
XR5 VAPEX VGR VSS rhigh w=1u l=304.3u
XR6 VGR VREST VSS rhigh w=1u l=45.63u

* rest amplifier
XOT ot IBREF VDDA VDDA sg13_lv_pmos w=8u l=2u ng=8
XO1 o1a vn ot ot sg13_lv_pmos w=4u l=1u ng=2
XO2 o1b vp ot ot sg13_lv_pmos w=4u l=1u ng=2
XO3 o1a o1a VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XO4 o1b o1a VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XO5 VREST DRIVE VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XO6 VREST IBREF VDDA VDDA sg13_lv_pmos w=40u l=2u ng=40
XCC o1b ocz cap_cmim w=26u l=26u
XRZ ocz VREST VSS rppd w=0.5u l=8u

* low finger threshold and comparator
XRTLA ISEGL vtlm VSS rhigh w=0.5u l=14.8u
XRTLB vtlm VSS VSS rhigh w=0.5u l=478u
XSHL ISEGL SEGL vtlm VSS sg13_lv_nmos w=2u l=0.13u
XCTL ISEGL VSS cap_cmim w=18u l=18u
XSTL stl IBREF VDDA VDDA sg13_lv_pmos w=2u l=2u ng=2
XS1L s1al VSET stl stl sg13_lv_pmos w=4u l=1u ng=2
XS2L s1bl ISEGL stl stl sg13_lv_pmos w=4u l=1u ng=2
XS3L s1al s1al VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS4L s1bl s1al VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS5L s2l s1bl VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XS6L s2l IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XS7L SEGL s2l VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XS8L SEGL s2l VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* high finger threshold and comparator
XRTHA ISEGH vthm VSS rhigh w=0.5u l=16.7u
XRTHB vthm VSS VSS rhigh w=0.5u l=543.3u
XSHH ISEGH SEGH vthm VSS sg13_lv_nmos w=2u l=0.13u
XCTH ISEGH VSS cap_cmim w=18u l=18u
XSTH sth IBREF VDDA VDDA sg13_lv_pmos w=2u l=2u ng=2
XS1H s1ah VSET sth sth sg13_lv_pmos w=4u l=1u ng=2
XS2H s1bh ISEGH sth sth sg13_lv_pmos w=4u l=1u ng=2
XS3H s1ah s1ah VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS4H s1bh s1ah VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS5H s2h s1bh VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XS6H s2h IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XS7H SEGH s2h VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XS8H SEGH s2h VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* vref copy in its surroundings: own bias bank, generator in reset, the core's gates on
* VTRI and VGR with their drains held near their levels, wire loads as in the macro
.subckt vref_loaded vset vrep vdda vapex sense drep vrest o1b drive
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
Xbias ibias 0 0 0 tailen ibtri ibref ibota ibcore ibs2d ibgil ibdrv vdda 0 bias
RPK1 ibota vdda 10k
RPK2 ibcore vdda 10k
RPK3 ibs2d 0 10k
RPK4 ibgil 0 10k
RPK5 ibdrv 0 10k
* the finger-group thresholds are not read here
ISGL 0 isegl dc 1u
ISGH 0 isegh dc 1u
Xv vset vapex vgr vrest segl segh isegl isegh ibref vdda 0 sense drep o1b drive vref_split
Xtg 0 0 0 0 vapex vrest vtri ramp done ibtri vdda 0 trigen

* core loads
XSQ1 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ2 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ3 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
XSQ4 sqd vtri vdda vdda sg13_lv_pmos w=5u l=1u
VSQD sqd 0 dc 0.2
XQR1 vrepc vgr vdda vdda sg13_lv_pmos w=5u l=1u
XQR2 vrepc vgr vdda vdda sg13_lv_pmos w=5u l=1u
XQR3 vrepc vgr vdda vdda sg13_lv_pmos w=5u l=1u
XQR4 vrepc vgr vdda vdda sg13_lv_pmos w=5u l=1u
EQR vrepc 0 vrep 0 1

* wire loads
XWVT vtri 0 cparasitic c=20f
XWAP vapex 0 cparasitic c=10f
XWRS vrest 0 cparasitic c=10f
XWVG vgr 0 cparasitic c=10f
.ends

* apex amplifier opened at the replica's gate
.subckt vref_apexopen vset vrep vdda inj vapex sense
Xc vset vrep vdda vapex sense drep vrest o1b o1b vref_loaded
* the replica gate load that the opened VAPEX no longer sees
XDM dum vapex vdda vdda sg13_lv_pmos w=5u l=1u ng=1
EDM dum 0 drep 0 1
LB vapex sense 1G
CB inj sense 1
.ends

* rest amplifier opened at its output device's gate
.subckt vref_restopen vset vrep vdda inj o1b drive
Xc vset vrep vdda vapex vapex drep vrest o1b drive vref_loaded
* the output gate load that the opened o1b no longer sees
XDM dum o1b 0 0 sg13_lv_nmos w=20u l=1u ng=10
EDM dum 0 vrest 0 1
LB o1b drive 1G
CB inj drive 1
.ends

* apex amplifier at the top VSET, where VREST and the tap below VAPEX sit lowest; rest
* amplifier at both ends of VSET
VVSvflo vflo_vset0 0 dc 0.28
RVSvflo vflo_vset0 vflo_vset 50
VVSvfhi vfhi_vset0 0 dc 0.44
RVSvfhi vfhi_vset0 vfhi_vset 50
Xvf_a vfhi_vset core_vrep vdda vf_inja vf_apex vf_sense vref_apexopen
VIvref_apex vf_inja 0 dc 0 ac 1
Xvf_rlo vflo_vset core_vrep vdda vf_injrlo vf_o1blo vf_drivelo vref_restopen
VIvref_rest_lo vf_injrlo 0 dc 0 ac 1
Xvf_rhi vfhi_vset core_vrep vdda vf_injrhi vf_o1bhi vf_drivehi vref_restopen
VIvref_rest_hi vf_injrhi 0 dc 0 ac 1
