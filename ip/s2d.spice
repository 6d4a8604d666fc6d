* s2d single-to-differential stage
.subckt s2d VG VGREF POL YP YN IBS2D TAILEN VDDA VSS

* local enable buffer
XMEN1 enb TAILEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMEP1 enb TAILEN VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMEN2 en enb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMEP2 en enb VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* reference diode, IBS2D 10 uA in
XMR0 IBS2D IBS2D VSS VSS sg13_lv_nmos w=2u l=1u

* tail 0.2 mA (20 x, 2 um fingers like the diode), switched in series
XMT1 tsw IBS2D VSS VSS sg13_lv_nmos w=40u l=1u ng=20
XMS1 tail en tsw VSS sg13_lv_nmos w=6u l=0.13u

* input pair: 6 um2 each keeps the gate load under 30 fF (larger area would cut the offset)
XM1 dg VG sg VSS sg13_lv_nmos w=16u l=0.375u ng=2
XM2 dr VGREF sr VSS sg13_lv_nmos w=16u l=0.375u ng=2
* source degeneration 800 ohm each (rppd)
XRS1 sg tail VSS rppd w=2u l=5.9u
XRS2 sr tail VSS rppd w=2u l=5.9u

* loads 2.4 kohm (rppd): 0.2 V drop plus the swing must stay inside Vgs - Vdsat of the pair at ff_hot
XRL1 VDDA dg VSS rppd w=1u l=9u
XRL2 VDDA dr VSS rppd w=1u l=9u

* polarity: POL=1 gives YP=dg (rises with the pulse)
XMPN pb POL VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPP pb POL VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XT1N dg POL YP VSS sg13_lv_nmos w=2u l=0.13u
XT1P dg pb YP VDDA sg13_lv_pmos w=4u l=0.13u
XT2N dr POL YN VSS sg13_lv_nmos w=2u l=0.13u
XT2P dr pb YN VDDA sg13_lv_pmos w=4u l=0.13u
XT3N dg pb YN VSS sg13_lv_nmos w=2u l=0.13u
XT3P dg POL YN VDDA sg13_lv_pmos w=4u l=0.13u
XT4N dr pb YP VSS sg13_lv_nmos w=2u l=0.13u
XT4P dr POL YP VDDA sg13_lv_pmos w=4u l=0.13u
.ends s2d
