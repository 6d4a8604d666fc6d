* vref: apex, replica gate, rest level and segment references

.subckt vref VSET VAPEX VGR VREST SEG IBREF VDDA VSS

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

* rest divider: VREST = VAPEX - 16/15 VSET, unit 30k rhigh with the end term removed
XR3 VAPEX vp VSS rhigh w=1u l=324.6u
XR4 vp VSS VSS rhigh w=1u l=304.3u
XR1 VSET vn VSS rhigh w=1u l=304.3u
XR2 vn VREST VSS rhigh w=1u l=324.6u

* replica gate tap: VGR = VAPEX - VSET, 15:1 from VAPEX to VREST
XR5 VAPEX VGR VSS rhigh w=1u l=304.3u
XR6 VGR VREST VSS rhigh w=1u l=20.18u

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

* segment threshold: 2.5 uA into 144 k (0.36 V rising), 4 k shorted while SEG is high (0.35 V falling)
XPS vth IBREF VDDA VDDA sg13_lv_pmos w=5u l=2u ng=5
XRSA vth vtl VSS rppd w=0.5u l=7.6u
XRSB vtl VSS VSS rppd w=0.5u l=271.4u
XSH vth SEG vtl VSS sg13_lv_nmos w=4u l=0.13u

* segment comparator
XST st IBREF VDDA VDDA sg13_lv_pmos w=2u l=2u ng=2
XS1 s1a VSET st st sg13_lv_pmos w=4u l=1u ng=2
XS2 s1b vth st st sg13_lv_pmos w=4u l=1u ng=2
XS3 s1a s1a VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS4 s1b s1a VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XS5 s2 s1b VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XS6 s2 IBREF VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1
XS7 SEG s2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XS8 SEG s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends vref
