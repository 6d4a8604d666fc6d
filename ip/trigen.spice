* trigen: current-steered triangle generator

.subckt trigen TRIG RNG1 RNG0 RST_N VAPEX VREST VTRI RAMP DONE IBTRI VDDA VSS

* bias lines, down sink and its cascode boost are subcircuits at the end of this file
Xbias pg IBTRI gref vc2 VDDA VSS trigen_bias
Xsink VTRI tx ndump gref vc2 g2 n1d n1o ngx ngd na2 nb2 na3 nb3 na4 nb4 VDDA VSS trigen_sink
Xboost n1d n1o g2 pg VDDA VSS trigen_boost

* range decode: units 5 + 2 (code<=2) + 3 (code<=1) + 4 (code 0)
XE2P1 en2 RNG1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XE2P2 en2 RNG0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XE2N1 en2 RNG1 e2m VSS sg13_lv_nmos w=1u l=0.13u
XE2N2 e2m RNG0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XE3P en3 RNG1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XE3N en3 RNG1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE4P1 e4m RNG1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XE4P2 en4 RNG0 e4m VDDA sg13_lv_pmos w=2u l=0.13u
XE4N1 en4 RNG1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XE4N2 en4 RNG0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P en2b en2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XI2N en2b en2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P en3b en3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XI3N en3b en3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI4P en4b en4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XI4N en4b en4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* up current, 0.5 uA per 4u/2u finger (4.5 uA a unit); every segment runs always, so a
* range code change moves no bias line
XPU5 ps5 pg VDDA VDDA sg13_lv_pmos w=180u l=2u ng=45
XPU2 ps2 pg VDDA VDDA sg13_lv_pmos w=72u l=2u ng=18
XPU3 ps3 pg VDDA VDDA sg13_lv_pmos w=108u l=2u ng=27
XPU4 ps4 pg VDDA VDDA sg13_lv_pmos w=144u l=2u ng=36

* steering at the cascode sources: each segment feeds its ramp cascode or its dump
* cascode. Every ramp cascode drain sits on VTRI in both directions and at every code,
* so the parasitic load is the same for the up and the down ramp
XPR5 pr5 pgx ps5 VDDA sg13_lv_pmos w=20u l=0.13u ng=5
XPX5 px5 pgd ps5 VDDA sg13_lv_pmos w=20u l=0.13u ng=5
XPR2 pr2 ua2 ps2 VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XPX2 px2 ub2 ps2 VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XPR3 pr3 ua3 ps3 VDDA sg13_lv_pmos w=12u l=0.13u ng=3
XPX3 px3 ub3 ps3 VDDA sg13_lv_pmos w=12u l=0.13u ng=3
XPR4 pr4 ua4 ps4 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XPX4 px4 ub4 ps4 VDDA sg13_lv_pmos w=16u l=0.13u ng=4

* ramp cascodes: 8 of every 9 um drive VTRI straight, so the lead resistor's
* drop never eats the up side's headroom; the ninth feeds the comparators' lead node
XPC5 VTRI IBTRI pr5 VDDA sg13_lv_pmos w=40u l=0.5u ng=5
XPC2 VTRI IBTRI pr2 VDDA sg13_lv_pmos w=16u l=0.5u ng=2
XPC3 VTRI IBTRI pr3 VDDA sg13_lv_pmos w=24u l=0.5u ng=3
XPC4 VTRI IBTRI pr4 VDDA sg13_lv_pmos w=32u l=0.5u ng=4
XPL5 tx IBTRI pr5 VDDA sg13_lv_pmos w=5u l=0.5u ng=5
XPL2 tx IBTRI pr2 VDDA sg13_lv_pmos w=2u l=0.5u ng=2
XPL3 tx IBTRI pr3 VDDA sg13_lv_pmos w=3u l=0.5u ng=3
XPL4 tx IBTRI pr4 VDDA sg13_lv_pmos w=4u l=0.5u ng=4

* dump cascodes
XPY5 pdump IBTRI px5 VDDA sg13_lv_pmos w=45u l=0.5u ng=5
XPY2 pdump IBTRI px2 VDDA sg13_lv_pmos w=18u l=0.5u ng=2
XPY3 pdump IBTRI px3 VDDA sg13_lv_pmos w=27u l=0.5u ng=3
XPY4 pdump IBTRI px4 VDDA sg13_lv_pmos w=36u l=0.5u ng=4

* dump loads: diodes put each dump near the middle of the ramp's travel, so a dump
* cascode and a ramp cascode leave their segment's mirror drain at the same level
XDN pdump pdump VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4
XDP ndump ndump VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=8

* segment gates: up segments feed the ramp while up or at rest, down segments while
* down or at rest, so both currents meet on the cap at rest
XGU2P1 ua2 en2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU2P2 ua2 pgd VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU2N1 ua2 en2 gu2m VSS sg13_lv_nmos w=1u l=0.13u
XGU2N2 gu2m pgd VSS VSS sg13_lv_nmos w=1u l=0.13u
XGU2IP ub2 ua2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU2IN ub2 ua2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGU3P1 ua3 en3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU3P2 ua3 pgd VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU3N1 ua3 en3 gu3m VSS sg13_lv_nmos w=1u l=0.13u
XGU3N2 gu3m pgd VSS VSS sg13_lv_nmos w=1u l=0.13u
XGU3IP ub3 ua3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU3IN ub3 ua3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGU4P1 ua4 en4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU4P2 ua4 pgd VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU4N1 ua4 en4 gu4m VSS sg13_lv_nmos w=1u l=0.13u
XGU4N2 gu4m pgd VSS VSS sg13_lv_nmos w=1u l=0.13u
XGU4IP ub4 ua4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGU4IN ub4 ua4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGD2P1 nb2 en2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD2P2 nb2 ngx VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD2N1 nb2 en2 gd2m VSS sg13_lv_nmos w=1u l=0.13u
XGD2N2 gd2m ngx VSS VSS sg13_lv_nmos w=1u l=0.13u
XGD2IP na2 nb2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD2IN na2 nb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGD3P1 nb3 en3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD3P2 nb3 ngx VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD3N1 nb3 en3 gd3m VSS sg13_lv_nmos w=1u l=0.13u
XGD3N2 gd3m ngx VSS VSS sg13_lv_nmos w=1u l=0.13u
XGD3IP na3 nb3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD3IN na3 nb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGD4P1 nb4 en4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD4P2 nb4 ngx VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD4N1 nb4 en4 gd4m VSS sg13_lv_nmos w=1u l=0.13u
XGD4N2 gd4m ngx VSS VSS sg13_lv_nmos w=1u l=0.13u
XGD4IP na4 nb4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XGD4IN na4 nb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ramp capacitor, 1.53 pF plus about 0.2 pF of squarer gate and wire load on VTRI
* the comparators watch tx, which leads VTRI by a ninth of the ramp current times
* Rc. Rc*C/9 is about 2.6 ns: the apex comparator delay, the turn-on of the idle
* cascodes, and the squarer's gate capacitance falling as it turns off near the apex
XRC tx VTRI VSS rppd w=1u l=48.7u
XCR VTRI VSS cap_cmim w=31.9u l=31.9u
XHLD VTRI run_off VREST VSS sg13_lv_nmos w=4u l=0.13u

* comparator bias, 4.5 uA each way; kept off pg so that switching the comparators cannot move the ramp current
XPCB nbc pg VDDA VDDA sg13_lv_pmos w=36u l=2u ng=9
XNCB nbc nbc VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNCP pbc nbc VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XPCP pbc pbc VDDA VDDA sg13_lv_pmos w=9u l=2u ng=9

* apex comparator, on while running
XAT at nbc ate VSS sg13_lv_nmos w=32u l=2u ng=8
XATE ate run_on VSS VSS sg13_lv_nmos w=4u l=0.13u
XAA aa VAPEX at VSS sg13_lv_nmos w=4u l=0.15u ng=2
* tx side 1.1x wide: trips about 4 mV early against the stage-two threshold and switch kick
XAB ao1 tx at VSS sg13_lv_nmos w=4.2u l=0.15u ng=2
XALA aa aa VDDA VDDA sg13_lv_pmos w=2u l=0.15u
XALB ao1 aa VDDA VDDA sg13_lv_pmos w=2u l=0.15u
XA2P ao2 ao1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XA2N ao2 nbc a2e VSS sg13_lv_nmos w=16u l=2u ng=4
XA2E a2e run_on VSS VSS sg13_lv_nmos w=2u l=0.13u
XAR ao2 run_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* rest comparator, pmos pair for the low common mode
XRTE rte run_off VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XRT rt pbc rte VDDA sg13_lv_pmos w=36u l=2u ng=36
XRA ra VREST rt rt sg13_lv_pmos w=8u l=0.15u ng=2
* wider tx side trips about 30 mV early to cover the slower pmos comparator
XRB ro1 tx rt rt sg13_lv_pmos w=16u l=0.15u ng=4
XRLA ra ra VSS VSS sg13_lv_nmos w=1u l=0.15u
XRLB ro1 ra VSS VSS sg13_lv_nmos w=1u l=0.15u
XR2N ro2 ro1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XR2E r2e run_off VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XR2P ro2 pbc r2e VDDA sg13_lv_pmos w=18u l=2u ng=18
XRR ro2 run_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* trigger edge: TRIG and not TRIG delayed
XT0P trigb TRIG VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XT0N trigb TRIG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XT1P td1 TRIG VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XT1N td1 TRIG VSS VSS sg13_lv_nmos w=0.3u l=1u
XT2P td2 td1 VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XT2N td2 td1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XT3P td3 td2 VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XT3N td3 td2 VSS VSS sg13_lv_nmos w=0.3u l=1u
XT4P td4 td3 VDDA VDDA sg13_lv_pmos w=0.5u l=1u
XT4N td4 td3 VSS VSS sg13_lv_nmos w=0.3u l=1u
XTPP1 tpm trigb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XTPP2 tp td4 tpm VDDA sg13_lv_pmos w=2u l=0.13u
XTPN1 tp trigb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XTPN2 tp td4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XTBP tpb tp VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XTBN tpb tp VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* run reset: RST_N low, or moving down and below the rest level
XLOP lowf ro2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XLON lowf ro2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDLP1 dlb dir VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XDLP2 dlb lowf VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XDLN1 dlb dir dlm VSS sg13_lv_nmos w=1u l=0.13u
XDLN2 dlm lowf VSS VSS sg13_lv_nmos w=1u l=0.13u
XRRP1 rr RST_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XRRP2 rr dlb VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XRRN1 rr RST_N rrm VSS sg13_lv_nmos w=1u l=0.13u
XRRN2 rrm dlb VSS VSS sg13_lv_nmos w=1u l=0.13u

* set only while not in reset, so reset wins
XSEP1 sem tpb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XSEP2 se rr sem VDDA sg13_lv_pmos w=2u l=0.13u
XSEN1 se tpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSEN2 se rr VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* run latch
XQ1P1 q1m rr VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XQ1P2 run runb q1m VDDA sg13_lv_pmos w=2u l=0.13u
XQ1N1 run rr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQ1N2 run runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQ2P1 q2m se VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XQ2P2 runb run q2m VDDA sg13_lv_pmos w=2u l=0.13u
XQ2N1 runb se VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XQ2N2 runb run VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* direction latch, set at the apex while running
XAXP apxb ao2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XAXN apxb ao2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSDP1 sdm apxb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XSDP2 sd runb sdm VDDA sg13_lv_pmos w=2u l=0.13u
XSDN1 sd apxb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSDN2 sd runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD1P1 d1m runb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XD1P2 dir dirb d1m VDDA sg13_lv_pmos w=2u l=0.13u
XD1N1 dir runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD1N2 dir dirb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD2P1 d2m sd VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XD2P2 dirb dir d2m VDDA sg13_lv_pmos w=2u l=0.13u
XD2N1 dirb sd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD2N2 dirb dir VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* up phase: running and not down
XUPP1 upm runb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XUPP2 up dir upm VDDA sg13_lv_pmos w=2u l=0.13u
XUPN1 up runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XUPN2 up dir VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* up phase complement: not running, or down
XUBP1 upb run VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XUBP2 upb dirb VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XUBN1 upb run ubm VSS sg13_lv_nmos w=1u l=0.13u
XUBN2 ubm dirb VSS VSS sg13_lv_nmos w=1u l=0.13u

* direction drivers, which also gate segment 5
XB1P pgd dir VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XB1N pgd dir VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P pgx dirb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XB2N pgx dirb VSS VSS sg13_lv_nmos w=1u l=0.13u
XB3P ngx up VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XB3N ngx up VSS VSS sg13_lv_nmos w=1u l=0.13u
XB4P ngd upb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XB4N ngd upb VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5P run_off run VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XB5N run_off run VSS VSS sg13_lv_nmos w=1u l=0.13u
XB6P run_on run_off VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XB6N run_on run_off VSS VSS sg13_lv_nmos w=1u l=0.13u

* outputs
XO1P RAMP run_off VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XO1N RAMP run_off VSS VSS sg13_lv_nmos w=1u l=0.13u
XO2P DONE run_on VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XO2N DONE run_on VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends trigen

* trigen bias lines: unit reference, down reference and the sink's cascode gate
.subckt trigen_bias pg IBTRI gref vc2 VDDA VSS

* reference: 0.5 uA per 4u/2u pmos finger, self-biased cascode
XPD1 pd1 pg VDDA VDDA sg13_lv_pmos w=80u l=2u ng=20
XPD2 pg IBTRI pd1 VDDA sg13_lv_pmos w=20u l=0.5u ng=2
* 18 k sets about 0.13 V across the mirror devices, the most the ramp's top leaves at ff and 85 C
XRPC pg IBTRI VSS rppd w=0.5u l=35.2u
* the ramp cascode drains swing with VTRI and kick this line through Cgd; 5 pF holds it within 0.2 %
XCB1 IBTRI VDDA cap_cmim w=60u l=60u
XCB2 pg VDDA cap_cmim w=18u l=18u

* down reference, one unit into the sink's diode
XPF1 pf pg VDDA VDDA sg13_lv_pmos w=36u l=2u ng=9
XPF2 gref IBTRI pf VDDA sg13_lv_pmos w=9u l=0.5u

* cascode bias: 2 uA into 230 k with no diode under it, so the sink mirror drains sit
* one cascode Vgs below it, about 0.12 V (6 Ut) at ss and -40 C and 0.17 V at tt.
* At ff and 85 C they settle just under the mirror gate, about 0.14 V.
* Keep the drains this low: they set the sink's compliance, and the ramp rests as low
* as 0.16 V at ss and -40 C. A sink out of compliance at rest drives g2 to its top,
* and the next down ramp runs 4 to 6 % fast
XPV1 pv pg VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4
XPV2 vc2 IBTRI pv VDDA sg13_lv_pmos w=4u l=0.5u
XRV vc2 VSS VSS rppd w=0.5u l=450u
XCB3 vc2 VSS cap_cmim w=14u l=14u
.ends trigen_bias

* trigen down sink: 4.5 uA a unit, each segment steered to the ramp or to the dump
.subckt trigen_sink ramp tx ndump gref vc2 g2 n1d n1o na5 nb5 na2 nb2 na3 nb3 na4 nb4 VDDA VSS

* diode side, drain held by its own cascode
XN1D n1d gref VSS VSS sg13_lv_nmos w=32u l=4u ng=4
XN2D gref vc2 n1d VSS sg13_lv_nmos w=9u l=0.5u

* segments, 4 fingers a unit, 4 um long to keep the output conductance low at the low drain level
XNS5 n1o gref VSS VSS sg13_lv_nmos w=160u l=4u ng=20
XNS2 n12 gref VSS VSS sg13_lv_nmos w=64u l=4u ng=8
XNS3 n13 gref VSS VSS sg13_lv_nmos w=96u l=4u ng=12
XNS4 n14 gref VSS VSS sg13_lv_nmos w=128u l=4u ng=16

* steering at the cascode sources, as on the up side
XNR5 nr5 na5 n1o VSS sg13_lv_nmos w=10u l=0.13u ng=5
XNX5 nx5 nb5 n1o VSS sg13_lv_nmos w=10u l=0.13u ng=5
XNR2 nr2 na2 n12 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNX2 nx2 nb2 n12 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNR3 nr3 na3 n13 VSS sg13_lv_nmos w=6u l=0.13u ng=3
XNX3 nx3 nb3 n13 VSS sg13_lv_nmos w=6u l=0.13u ng=3
XNR4 nr4 na4 n14 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XNX4 nx4 nb4 n14 VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ramp cascodes split 8 to 1 between the ramp and the lead node, as on the up side.
* Every finger is 1 um wide: a lone 1 um lead finger beside 8 um ones carried a third
* of its share, and the rest comparator tripped late
XNC5 ramp g2 nr5 VSS sg13_lv_nmos w=40u l=0.5u ng=40
XNC2 ramp g2 nr2 VSS sg13_lv_nmos w=16u l=0.5u ng=16
XNC3 ramp g2 nr3 VSS sg13_lv_nmos w=24u l=0.5u ng=24
XNC4 ramp g2 nr4 VSS sg13_lv_nmos w=32u l=0.5u ng=32
XNL5 tx g2 nr5 VSS sg13_lv_nmos w=5u l=0.5u ng=5
XNL2 tx g2 nr2 VSS sg13_lv_nmos w=2u l=0.5u ng=2
XNL3 tx g2 nr3 VSS sg13_lv_nmos w=3u l=0.5u ng=3
XNL4 tx g2 nr4 VSS sg13_lv_nmos w=4u l=0.5u ng=4

* dump cascodes
XNY5 ndump g2 nx5 VSS sg13_lv_nmos w=45u l=0.5u ng=45
XNY2 ndump g2 nx2 VSS sg13_lv_nmos w=18u l=0.5u ng=18
XNY3 ndump g2 nx3 VSS sg13_lv_nmos w=27u l=0.5u ng=27
XNY4 ndump g2 nx4 VSS sg13_lv_nmos w=36u l=0.5u ng=36
.ends trigen_sink

* trigen cascode boost: holds the mirror drain of segment 5 at the diode's drain
.subckt trigen_boost n1d n1o g2 pg VDDA VSS
XPBT bt pg VDDA VDDA sg13_lv_pmos w=32u l=2u ng=8
XBA ba n1d bt bt sg13_lv_pmos w=8u l=2u ng=4
XBB g2 n1o bt bt sg13_lv_pmos w=8u l=2u ng=4
XBL1 ba ba VSS VSS sg13_lv_nmos w=2u l=4u ng=4
XBL2 g2 ba VSS VSS sg13_lv_nmos w=2u l=4u ng=4
* dominant pole; 5 pF also holds the cascode gates against the swing on VTRI, which the amplifier is too slow to follow
XCG g2 VSS cap_cmim w=60u l=60u
.ends trigen_boost
