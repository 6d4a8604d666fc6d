* vref: apex, replica gate, rest level and segment references

.subckt vref VSET VAPEX VGR VREST SEGL SEGH ISEGL ISEGH IBREF VDDA VSS

* bias mirror, 0.5 uA per finger
XPB IBREF IBREF VDDA VDDA sg13_lv_pmos w=20u l=2u ng=20

* replica threshold: 0.5 uA finger against 13/6 of the replica current (0.231 uA)
XPT cmp IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XNA drep drep VSS VSS sg13_lv_nmos w=3u l=1u ng=6
XNB cmp drep VSS VSS sg13_lv_nmos w=6.5u l=1u ng=13

* squarer-unit replica held at the current that marks its extrapolated threshold
XMR drep VAPEX VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1

* output stage; its gate sits near the mirror gate, so both mirror drains match
XMY VAPEX cmp VSS VSS sg13_lv_nmos w=32u l=1u ng=8
XPA VAPEX IBREF VDDA VDDA sg13_lv_pmos w=16u l=2u ng=16
XCM cmp cmz cap_cmim w=18u l=18u
XRM cmz VAPEX VSS rppd w=0.5u l=40u
XCA VAPEX VSS cap_cmim w=18u l=18u

* rest divider: VREST = VAPEX - 1.15 VSET, 3.2 sigma of the measured law (r up to 1.07)
XR3 VAPEX vp VSS rhigh w=1u l=349.9u
XR4 vp VSS VSS rhigh w=1u l=304.3u
XR1 VSET vn VSS rhigh w=1u l=304.3u
XR2 vn VREST VSS rhigh w=1u l=349.9u

* replica gate tap: VGR = VAPEX - VSET, 20:3 from VAPEX to VREST
XR5 VAPEX VGR VSS rhigh w=1u l=304.3u
XR6 VGR VREST VSS rhigh w=1u l=45.63u

* rest amplifier, pmos pair (input near 0.3 to 0.55 V)
XOT ot IBREF VDDA VDDA sg13_lv_pmos w=8u l=2u ng=8
XO1 o1a vn ot ot sg13_lv_pmos w=4u l=1u ng=2
XO2 o1b vp ot ot sg13_lv_pmos w=4u l=1u ng=2
XO3 o1a o1a VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XO4 o1b o1a VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XO5 VREST o1b VSS VSS sg13_lv_nmos w=20u l=1u ng=10
XO6 VREST IBREF VDDA VDDA sg13_lv_pmos w=40u l=2u ng=40
XCC o1b ocz cap_cmim w=26u l=26u
XRZ ocz VREST VSS rppd w=0.5u l=8u

* low finger threshold: the PTAT copy on ISEGL into 2.7 times the PTAT resistor,
* about 0.39 V at 27 C; the triode's overdrive in Ut falls about as T^-1.6 at fixed VSET,
* so a threshold proportional to T keeps every group inside its window
XRTLA ISEGL vtlm VSS rhigh w=0.5u l=14.8u
XRTLB vtlm VSS VSS rhigh w=0.5u l=478u
* hysteresis: the top section is shorted while SEGL is high
XSHL ISEGL SEGL vtlm VSS sg13_lv_nmos w=2u l=0.13u
* 0.5 pF on the threshold: the switch's gate overlap couples SEGL's edge into this
* 1.3 Mohm node; without it the kick (estimated near 30 mV) outran the hysteresis and SEGL chattered
XCTL ISEGL VSS cap_cmim w=18u l=18u

* low finger comparator
XSTL stl IBREF VDDA VDDA sg13_lv_pmos w=2u l=2u ng=2
XS1L s1al VSET stl stl sg13_lv_pmos w=4u l=1u ng=2
XS2L s1bl ISEGL stl stl sg13_lv_pmos w=4u l=1u ng=2
XS3L s1al s1al VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS4L s1bl s1al VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS5L s2l s1bl VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XS6L s2l IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XS7L SEGL s2l VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XS8L SEGL s2l VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* high finger threshold, 3.1 times the PTAT resistor, about 0.44 V at 27 C
XRTHA ISEGH vthm VSS rhigh w=0.5u l=16.7u
XRTHB vthm VSS VSS rhigh w=0.5u l=543.3u
* hysteresis: the top section is shorted while SEGH is high
XSHH ISEGH SEGH vthm VSS sg13_lv_nmos w=2u l=0.13u
* 0.5 pF on the threshold against the switch's kick, as on the low threshold
XCTH ISEGH VSS cap_cmim w=18u l=18u

* high finger comparator
XSTH sth IBREF VDDA VDDA sg13_lv_pmos w=2u l=2u ng=2
XS1H s1ah VSET sth sth sg13_lv_pmos w=4u l=1u ng=2
XS2H s1bh ISEGH sth sth sg13_lv_pmos w=4u l=1u ng=2
XS3H s1ah s1ah VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS4H s1bh s1ah VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS5H s2h s1bh VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XS6H s2h IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XS7H SEGH s2h VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XS8H SEGH s2h VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends vref
