* gilbert folded MOS mixer
.subckt gilbert YP YN LOP LON MP MN IBGIL TAILEN VDDA VSS

* local enable buffer
XMEN1 enb TAILEN VSS VSS sg13_lv_nmos w=2u l=0.13u
XMEP1 enb TAILEN VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XMEN2 en enb VSS VSS sg13_lv_nmos w=4u l=0.13u
XMEP2 en enb VDDA VDDA sg13_lv_pmos w=8u l=0.13u

* reference: IBGIL (50 uA in) into the NMOS diode
XMR0 IBGIL IBGIL VSS VSS sg13_lv_nmos w=4u l=0.25u ng=2
* 50 uA copy into the PMOS diode of the fold sources
XMR1 pref IBGIL VSS VSS sg13_lv_nmos w=4u l=0.25u ng=2
XMR2 pref pref VDDA VDDA sg13_lv_pmos w=20u l=0.25u ng=5
* 20 uA copy into the LO bias replica
XMR3 lob IBGIL VSS VSS sg13_lv_nmos w=1.6u l=0.25u

* LO bias: replica of the fold headroom (0.25 V) and a quad device at the same density
XRR VDDA frep VSS rppd w=1u l=48u
XMQR frep lob lob VDDA sg13_lv_pmos w=16u l=0.13u ng=4
* 10 pF holds the LO bias while the quad gate charge settles through the 2.5 kohm feeds
XCLB lob VSS cap_cmim w=82u l=82u

* tail 1.4 mA (28 x), switched in series
XMT1 tsw IBGIL VSS VSS sg13_lv_nmos w=112u l=0.25u ng=56
XMS1 tail en tsw VSS sg13_lv_nmos w=30u l=0.13u ng=6

* lower pair, degenerated 60 ohm each side (rsil)
XM1 fa YP sa VSS sg13_lv_nmos w=40u l=0.25u ng=4
XM2 fb YN sb VSS sg13_lv_nmos w=40u l=0.25u ng=4
XRS1 sa tail VSS rsil w=2u l=17u
XRS2 sb tail VSS rsil w=2u l=17u

* fold sources 0.9 mA each (18 x), switched in series; 0.2 mA per quad pair
XMF1 pfa pref VDDA VDDA sg13_lv_pmos w=360u l=0.25u ng=90
XMF2 pfb pref VDDA VDDA sg13_lv_pmos w=360u l=0.25u ng=90
XMFS1 fa enb pfa VDDA sg13_lv_pmos w=80u l=0.13u ng=8
XMFS2 fb enb pfb VDDA sg13_lv_pmos w=80u l=0.13u ng=8

* LO coupling and bias
XCLP LOP lgp cap_cmim w=36u l=36u
XCLN LON lgn cap_cmim w=36u l=36u
XRBP lgp lob VSS rppd w=1u l=9.5u
XRBN lgn lob VSS rppd w=1u l=9.5u

* PMOS quad
XQA1 MP lgp fa VDDA sg13_lv_pmos w=80u l=0.13u ng=8
XQA2 MN lgn fa VDDA sg13_lv_pmos w=80u l=0.13u ng=8
XQB1 MN lgp fb VDDA sg13_lv_pmos w=80u l=0.13u ng=8
XQB2 MP lgn fb VDDA sg13_lv_pmos w=80u l=0.13u ng=8

* loads 1 kohm to VSS (rsil)
XRL1 MP VSS VSS rsil w=2u l=284u
XRL2 MN VSS VSS rsil w=2u l=284u
.ends gilbert
