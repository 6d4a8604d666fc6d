* Gaussian core
.subckt gcore VTRI VGR VB VBL SEGL SEGH VREP IBCORE VG VGREF VDDA VSS

* bias diode and PMOS mirror bank, 10 uA per unit
* w=96u keeps the units near weak inversion, so the pair source saturates within 0.1 V at ss_cold;
* 10 fingers of 9.6 um, inside the model's 10 um a finger, as drawn
XMPB IBCORE IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
* pair reference current, 3 units (30 uA)
XMPR1 PG IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPR2 PG IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPR3 PG IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
* signal follower standing current, 6 units (60 uA), above the pair's peak current at ff_hot
XMPS1 XS IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPS2 XS IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPS3 XS IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPS4 XS IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPS5 XS IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMPS6 XS IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
* reference follower carries a constant current, one unit is enough
XMPT XR IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
* NMOS bias line, 5 uA per 32/4 um unit, wide so the follower sinks saturate at ff_hot
XMPN NB IBCORE VDDA VDDA sg13_lv_pmos w=96u l=1u ng=10
XMNB1 NB NB VSS VSS sg13_lv_nmos w=32u l=4u ng=4
XMNB2 NB NB VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* signal squarer, 4 units of the w=5u l=1u cell (vref replicates one unit)
XMQS1 TS VTRI VDDA VDDA sg13_lv_pmos w=5u l=1u
XMQS2 TS VTRI VDDA VDDA sg13_lv_pmos w=5u l=1u
XMQS3 TS VTRI VDDA VDDA sg13_lv_pmos w=5u l=1u
XMQS4 TS VTRI VDDA VDDA sg13_lv_pmos w=5u l=1u

* replica squarer at overdrive VSET
XMQR1 VREP VGR VDDA VDDA sg13_lv_pmos w=5u l=1u
XMQR2 VREP VGR VDDA VDDA sg13_lv_pmos w=5u l=1u
XMQR3 VREP VGR VDDA VDDA sg13_lv_pmos w=5u l=1u
XMQR4 VREP VGR VDDA VDDA sg13_lv_pmos w=5u l=1u

* signal triode, 5 base fingers on VB; 0.75/1 um units keep the lifted replica gate below
* VDDA - 0.12 V at ss_cold and the overdrive above 10 Ut at ff_hot
XMTS1 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS2 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS3 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS4 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS5 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
* low group, 2 fingers, on above the low VSET threshold (7/5 = 1.4x)
XMTS6 TS GSL VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS7 TS GSL VSS VSS sg13_lv_nmos w=0.75u l=1u
* high group, 2 fingers, on above the high VSET threshold (9/7 = 1.29x)
XMTS8 TS GSH VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS9 TS GSH VSS VSS sg13_lv_nmos w=0.75u l=1u

* replica triode, matched finger for finger, gated at VBL
* lift: the PTAT cell's own current, 0.7 VK above VB at 27 C, so the replica reads the
* triode near the signal's small-signal resistance; set with the real pair
* A third of the lift is rppd, so the lift falls against VK at cold and rises at hot. This
* holds r at the mid setting within -2.7 % of tt at ss_cold and ff_hot, where all rhigh
* gave -3.6 % at ss_cold and more rppd takes ff_hot past -3 %.
XRLIFT VBL LIFT VSS rhigh w=0.5u l=85u
XRSLOPE LIFT VB VSS rppd w=0.5u l=261u
XMTR1 VREP VBL VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR2 VREP VBL VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR3 VREP VBL VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR4 VREP VBL VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR5 VREP VBL VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR6 VREP GSLR VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR7 VREP GSLR VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR8 VREP GSHR VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR9 VREP GSHR VSS VSS sg13_lv_nmos w=0.75u l=1u

* group gates: VB or VBL through transmission gates, else VSS
XMLI1 SLB SEGL VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMLI2 SLB SEGL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLN GSL SEGL VB VSS sg13_lv_nmos w=1u l=0.13u
XMLP GSL SLB VB VDDA sg13_lv_pmos w=2u l=0.13u
XMLD GSL SLB VSS VSS sg13_lv_nmos w=0.3u l=4u
XMLRN GSLR SEGL VBL VSS sg13_lv_nmos w=1u l=0.13u
XMLRP GSLR SLB VBL VDDA sg13_lv_pmos w=2u l=0.13u
XMLRD GSLR SLB VSS VSS sg13_lv_nmos w=0.3u l=4u
XMHI1 SHB SEGH VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMHI2 SHB SEGH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMHN GSH SEGH VB VSS sg13_lv_nmos w=1u l=0.13u
XMHP GSH SHB VB VDDA sg13_lv_pmos w=2u l=0.13u
XMHD GSH SHB VSS VSS sg13_lv_nmos w=0.3u l=4u
XMHRN GSHR SEGH VBL VSS sg13_lv_nmos w=1u l=0.13u
XMHRP GSHR SHB VBL VDDA sg13_lv_pmos w=2u l=0.13u
XMHRD GSHR SHB VSS VSS sg13_lv_nmos w=0.3u l=4u

* rest clamp on TS at VREP + n Ut ln 6, about 1.45 VK: the sense device is 6 times the
* replica diode at the same current, and the clamp takes the rest current that a saturated
* triode cannot, so TS stays inside the follower's range between pulses
* sense bias, 1/96 of a bank unit, about 0.13 uA each; more current costs peak, because the
* sense device feeds it into TS during the pulse (0.6 uA cost about 10 % of the peak)
XMCB1 VCG IBCORE VDDA VDDA sg13_lv_pmos w=1u l=1u
XMCB2 CLG IBCORE VDDA VDDA sg13_lv_pmos w=1u l=1u
XMCR VCG VCG VREP VSS sg13_lv_nmos w=2u l=1u
XMCS CLG VCG TS VSS sg13_lv_nmos w=12u l=1u ng=6
XMCC TS CLG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2

* signal follower: XS tracks TS plus one PMOS VSG and sinks the pair current,
* so no pair current reaches the triode
XFS TS XS DS DS NB VSS gfollow
* reference follower, input at VSS (the signal triode's level at the apex)
XFR VSS XR DR DR NB VSS gfollow

* exponential pair, bulk at VSS, 0.06 uA per square at 30 uA (weak inversion);
* short L keeps the gate coupling from XS into PG small
XMXR PG PG XR VSS sg13_lv_nmos w=100u l=0.2u ng=20
XMXS VG PG XS VSS sg13_lv_nmos w=100u l=0.2u ng=20

* load and its zero-current twin, 1.9 kOhm; the signal device sits at a higher VDS than
* the diode, so its 30 uA reference gives about 50 uA and 97 mV at the peak at tt
* rppd (+170 ppm/K): the load alone sets the core's peak against IBIAS, and rsil's
* +3100 ppm/K widened the corner spread to 56 to 129 mV
XRL VDDA VG VSS rppd w=2u l=14.55u
XRT VDDA VGREF VSS rppd w=2u l=14.55u
.ends gcore

* Flipped-voltage follower
* DRAIN and SHUNT are one net in use. The loops bench opens the loop at the follower
* device's drain instead (meas/loops.py), since a split between DRAIN and SHUNT leaves the
* Miller branch's own loop closed around the follower
.subckt gfollow IN OUT DRAIN SHUNT NB VSS
* long sink, 20 uA: the follower device's gm sets the loop's bandwidth (the lag from TS
* to OUT) and its output resistance (b)
XMN DRAIN NB VSS VSS sg13_lv_nmos w=128u l=4u ng=16
* wide, short follower, 8 fingers of 8 um: its VSG sets XR, and PG = XR + the pair's VGS must leave the pair
* source 50 mV beyond saturation at ss_cold
XMF DRAIN IN OUT OUT sg13_lv_pmos w=64u l=0.5u ng=8
* wide shunt in weak inversion: its VGS is the follower's drain, which must stay below XS by
* the follower's saturation voltage, else the loop gain falls and b rises to 0.3
XMS OUT SHUNT VSS VSS sg13_lv_nmos w=240u l=0.3u ng=24
* Miller capacitor across the shunt, 0.35 pF, with a 6.2 kOhm nulling resistor: the output
* pole then moves with the shunt's gm, not the follower's. With the pair off or just on, from
* rest over the edge of the pulse, the follower's gate sees the triode node's impedance, and
* a lead network to VSS kept as little as 28 degrees there. The resistor, well above 1/gm of
* the shunt (0.9 kOhm at ff_hot), puts the zero 1/(2 pi Cc (Rz - 1/gm)) in the left half
* plane at about 85 MHz, near the loop's crossover (66 to 67 MHz over the pulse's edge at
* ff_hot and low VSET), where its lead holds the margin; 2.6 kOhm put it near 270 MHz and
* left 43.7 degrees there
XRZ DRAIN DZ VSS rppd w=0.5u l=12u
XCD DZ OUT cap_cmim w=15.2u l=15.2u
.ends gfollow
