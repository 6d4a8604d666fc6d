* Gaussian core
.subckt gcore VTRI VGR VB SEG VREP IBCORE VG VGREF VDDA VSS

* bias diode and PMOS mirror bank, 10 uA per unit
* w=24u runs the bank near weak inversion, so its outputs saturate at 0.15 V (PG at ss_cold)
XMPB IBCORE IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
* pair reference current, 3 units (30 uA)
XMPR1 PG IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
XMPR2 PG IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
XMPR3 PG IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
* signal follower standing current, 2 units (20 uA)
XMPS1 XS IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
XMPS2 XS IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
* reference follower carries a constant current, one unit is enough
XMPT XR IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
* NMOS bias line, two-unit diode so each sink takes 5 uA
XMPN NB IBCORE VDDA VDDA sg13_lv_pmos w=24u l=1u
* long sinks for output resistance at DS and DR
XMNB1 NB NB VSS VSS sg13_lv_nmos w=8u l=4u
XMNB2 NB NB VSS VSS sg13_lv_nmos w=8u l=4u
XMNS DS NB VSS VSS sg13_lv_nmos w=8u l=4u
XMNT DR NB VSS VSS sg13_lv_nmos w=8u l=4u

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

* signal triode, 9 base fingers on VB; w=0.75u units keep VB at or below 0.78 V at ss_cold
* (SEG high, VSET 0.44 V) and the overdrive above 8 Ut at ff_hot (SEG low, VSET 0.28 V)
XMTS1 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS2 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS3 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS4 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS5 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS6 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS7 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS8 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS9 TS VB VSS VSS sg13_lv_nmos w=0.75u l=1u
* signal triode, 4 SEG fingers (4/9 = 0.44x width)
XMTS10 TS GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS11 TS GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS12 TS GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTS13 TS GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u

* replica triode, matched to the signal triode
XMTR1 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR2 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR3 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR4 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR5 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR6 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR7 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR8 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR9 VREP VB VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR10 VREP GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR11 VREP GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR12 VREP GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u
XMTR13 VREP GSEG VSS VSS sg13_lv_nmos w=0.75u l=1u

* SEG finger gates: VB through a transmission gate, else VSS
XMSI1 SEGB SEG VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMSI2 SEGB SEG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN GSEG SEG VB VSS sg13_lv_nmos w=1u l=0.13u
XMSP GSEG SEGB VB VDDA sg13_lv_pmos w=2u l=0.13u
XMSD GSEG SEGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* signal follower: XS tracks TS plus one PMOS VSG and sinks the pair current,
* so no pair current reaches the triode
XMFS1 DS TS XS XS sg13_lv_pmos w=16u l=1u
XMFS2 XS DS VSS VSS sg13_lv_nmos w=30u l=0.3u ng=3
* reference follower, input at VSS (the signal triode's level at the apex)
XMFR1 DR VSS XR XR sg13_lv_pmos w=16u l=1u
XMFR2 XR DR VSS VSS sg13_lv_nmos w=30u l=0.3u ng=3

* exponential pair, bulk at VSS, 0.06 uA per square at 30 uA (weak inversion);
* short L keeps the gate coupling from XS into PG small
XMXR PG PG XR VSS sg13_lv_nmos w=100u l=0.2u ng=20
XMXS VG PG XS VSS sg13_lv_nmos w=100u l=0.2u ng=20

* load and its zero-current twin, 2.0 kOhm; the signal device sits at a higher VDS than
* the diode, so its 30 uA reference gives about 40 uA and 80 mV at the peak
XRL VDDA VG VSS rsil w=0.5u l=141u
XRT VDDA VGREF VSS rsil w=0.5u l=141u
.ends gcore
