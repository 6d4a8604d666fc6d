* trigen: current-steered triangle generator

.subckt trigen TRIG RNG1 RNG0 RST_N VAPEX VREST VTRI RAMP DONE IBTRI VDDA VSS

* reference: 0.5 uA per 1u/2u pmos finger, self-biased cascode
XPD1 pd1 pg pdv VDDA sg13_lv_pmos w=20u l=2u ng=20
* source switch twin of the segment switches, always on
XPDE pdv VSS VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=4
XPD2 pg IBTRI pd1 VDDA sg13_lv_pmos w=10u l=0.5u ng=2
* 15 k sets 0.15 V across the mirror devices
XRPC pg IBTRI VSS rppd w=0.5u l=29.3u
* bias line reservoirs against the steering kicks at the apex
XCB1 IBTRI VDDA cap_cmim w=26u l=26u
XCB2 pg VDDA cap_cmim w=18u l=18u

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

* segments are switched at their sources, so their gates never load pg or gref with a step
* each segment has its own cascode, so the cascode density does not follow the code
XPU5 ps5 pg pv5 VDDA sg13_lv_pmos w=45u l=2u ng=45
XPU2 ps2 pg pv2 VDDA sg13_lv_pmos w=18u l=2u ng=18
XPU3 ps3 pg pv3 VDDA sg13_lv_pmos w=27u l=2u ng=27
XPU4 ps4 pg pv4 VDDA sg13_lv_pmos w=36u l=2u ng=36
XPE5 pv5 VSS VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=5
XPE2 pv2 en2b VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XPE3 pv3 en3b VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=3
XPE4 pv4 en4b VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XPC5 dp IBTRI ps5 VDDA sg13_lv_pmos w=22.5u l=0.5u ng=5
XPC2 dp IBTRI ps2 VDDA sg13_lv_pmos w=9u l=0.5u ng=2
XPC3 dp IBTRI ps3 VDDA sg13_lv_pmos w=13.5u l=0.5u ng=3
XPC4 dp IBTRI ps4 VDDA sg13_lv_pmos w=18u l=0.5u ng=4

* down reference: one unit fed into a regulated nmos mirror
XPF1 pf pg pfv VDDA sg13_lv_pmos w=9u l=2u ng=9
XPFE pfv VSS VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
XPF2 gref IBTRI pf VDDA sg13_lv_pmos w=4.5u l=0.5u ng=1
XN1D n1d gref nsd VSS sg13_lv_nmos w=8u l=2u ng=2
XNDE nsd VDDA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN2D gref vc2 n1d VSS sg13_lv_nmos w=4u l=0.5u ng=1

* cascode bias: 2 uA into 50 k puts the mirror drains near 0.1 V
XPV1 pv pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=4
XPV2 vc2 IBTRI pv VDDA sg13_lv_pmos w=2u l=0.5u ng=1
XNV vc2 vc2 nv VSS sg13_lv_nmos w=1.8u l=0.5u ng=1
XRV nv VSS VSS rppd w=0.5u l=98.2u
XCB3 vc2 VSS cap_cmim w=14u l=14u

* down current, 2 fingers (4.5 uA) a unit
XNS5 n1o gref ns5 VSS sg13_lv_nmos w=40u l=2u ng=10
XNS2 n12 gref ns2 VSS sg13_lv_nmos w=16u l=2u ng=4
XNS3 n13 gref ns3 VSS sg13_lv_nmos w=24u l=2u ng=6
XNS4 n14 gref ns4 VSS sg13_lv_nmos w=32u l=2u ng=8
XNE5 ns5 VDDA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XNE2 ns2 en2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNE3 ns3 en3 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XNE4 ns4 en4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XNC5 dn g2 n1o VSS sg13_lv_nmos w=20u l=0.5u ng=5
XNC2 dn g2 n12 VSS sg13_lv_nmos w=8u l=0.5u ng=2
XNC3 dn g2 n13 VSS sg13_lv_nmos w=12u l=0.5u ng=3
XNC4 dn g2 n14 VSS sg13_lv_nmos w=16u l=0.5u ng=4

* boost amplifier holds the always-on segment's drain equal to the reference drain
XPBT bt pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=8
XBA ba n1d bt bt sg13_lv_pmos w=8u l=2u ng=4
XBB g2 n1o bt bt sg13_lv_pmos w=8u l=2u ng=4
XBL1 ba ba VSS VSS sg13_lv_nmos w=2u l=4u ng=4
XBL2 g2 ba VSS VSS sg13_lv_nmos w=2u l=4u ng=4
* holds the cascode gate through the steering steps; the amplifier only corrects slow drift
XCG g2 VSS cap_cmim w=32u l=32u

* steering: both currents meet on the cap at rest, the idle one dumps to a rail
XSPX tx pgx dp VDDA sg13_lv_pmos w=20u l=0.13u ng=4
XSPD VSS pgd dp VDDA sg13_lv_pmos w=20u l=0.13u ng=4
XSNX tx ngx dn VSS sg13_lv_nmos w=20u l=0.13u ng=4
XSND VDDA ngd dn VSS sg13_lv_nmos w=20u l=0.13u ng=4
* half-size dummies driven by the opposite edge cancel the switch charge on tx at every turn
XSPY tx pgd tx VDDA sg13_lv_pmos w=10u l=0.13u ng=2
XSNY tx ngd tx VSS sg13_lv_nmos w=10u l=0.13u ng=2

* ramp capacitor, 1.53 pF plus about 0.3 pF of squarer gate and 0.15 pF of switch and wire load
* the comparators watch tx, which leads VTRI by I*Rc (Rc*C = 1.5 ns, the apex comparator delay)
XRC tx VTRI VSS rppd w=4u l=11.4u
XCR VTRI VSS cap_cmim w=31.9u l=31.9u
XHLD VTRI run_off VREST VSS sg13_lv_nmos w=4u l=0.13u

* comparator bias, 4.5 uA each way; kept off pg so that switching the comparators cannot move the ramp current
XPCB nbc pg VDDA VDDA sg13_lv_pmos w=9u l=2u ng=9
XNCB nbc nbc VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XNCP pbc nbc VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XPCP pbc pbc VDDA VDDA sg13_lv_pmos w=9u l=2u ng=9

* apex comparator, on while running
XAT at nbc ate VSS sg13_lv_nmos w=32u l=2u ng=8
XATE ate run_on VSS VSS sg13_lv_nmos w=4u l=0.13u
XAA aa VAPEX at VSS sg13_lv_nmos w=4u l=0.15u ng=2
* tx side 1.1x wide: trips about 4 mV early against the stage-two threshold and switch kick
XAB ao1 tx at VSS sg13_lv_nmos w=4.4u l=0.15u ng=2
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
* wider tx side trips about 20 mV early to cover the slower pmos comparator
XRB ro1 tx rt rt sg13_lv_pmos w=12u l=0.15u ng=3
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

* switch drivers: each pair from complementary nodes through one inverter, so the switches of a
* pair never conduct together (both on would tie the ramp capacitor to a rail through the dump)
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
