* s2d single-to-differential stage
.subckt s2d VG VGREF POL YP YN IBS2D VDDA VSS

* The stage runs at all times: it draws 0.53 mA, and an always-settled
* level at YP and YN leaves the mixer tail the only thing to settle.

* reference diode, IBS2D 10 uA in
XMR0 IBS2D IBS2D VSS VSS sg13_lv_nmos w=8u l=4u

* NMOS followers on VG and VGREF, 80 um^2 each for 0.44 mV of offset;
* the source follows the gate, so VG sees little of their area
XF1 VDDA VG fg VSS sg13_lv_nmos w=80u l=1u ng=8
XF2 VDDA VGREF fr VSS sg13_lv_nmos w=80u l=1u ng=8
* follower sinks 60 uA (6 x) to drive the large pair's gates within 0.3 ns
XFS1 fg IBS2D VSS VSS sg13_lv_nmos w=48u l=4u ng=6
XFS2 fr IBS2D VSS VSS sg13_lv_nmos w=48u l=4u ng=6

* input pair, 160 um^2 a side for 0.31 mV of offset
XM1 dg fg sg VSS sg13_lv_nmos w=160u l=1u ng=16
XM2 dr fr sr VSS sg13_lv_nmos w=160u l=1u ng=16
* degeneration 390 ohm each side (rppd)
XRS1 sg tail VSS rppd w=7u l=10.5u
XRS2 sr tail VSS rppd w=7u l=10.5u
* tail 0.4 mA (40 x); one tail, so its own error moves no offset
XMT tail IBS2D VSS VSS sg13_lv_nmos w=320u l=4u ng=40

* loads 1.2 kohm (rppd); 0.24 V drop sets the mixer input level, and half
* the first cut's resistance keeps the pole at YP near 0.2 ns with the larger mixer pair
XRL1 VDDA dg VSS rppd w=8u l=36.5u
XRL2 VDDA dr VSS rppd w=8u l=36.5u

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
