* Weak-inversion PTAT cell
.subckt ptat VK ILIFT ISEGL ISEGH VDDA VSS

* core pair, bulk at VSS like the exponential pair; VK = Ut ln(18 x 5)
* diode side, 60 um^2, about 0.07 uA per square like the pair at its peak
XMA NG NG VSS VSS sg13_lv_nmos w=30u l=2u ng=3
* source side, 18 units of the same cell
XMB1 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB2 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB3 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB4 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB5 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB6 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB7 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB8 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB9 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB10 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB11 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB12 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB13 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB14 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB15 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB16 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB17 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
XMB18 PB NG VK VSS sg13_lv_nmos w=30u l=2u ng=3
* sets the cell current, about 0.25 uA at 27 C
XRK VK VSS VSS rhigh w=0.5u l=180u

* PMOS mirror 1:5, 60 um^2 units; few units keep the gate line PB light, so the cell
* settles in a few us at its 0.25 uA
XMPC PB PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPD1 NG PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPD2 NG PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPD3 NG PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPD4 NG PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPD5 NG PB VDDA VDDA sg13_lv_pmos w=6u l=10u

* PTAT copies, one unit each like the source-side diode: replica gate lift and
* the two finger thresholds
XMPL ILIFT PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPSL ISEGL PB VDDA VDDA sg13_lv_pmos w=6u l=10u
XMPSH ISEGH PB VDDA VDDA sg13_lv_pmos w=6u l=10u

* start-up: SU rises while NG is low and pulls the PMOS gate line down
* weak pull-up, about 0.1 uA: 40 um of channel as four 10 um devices in series, since the
* kit's model holds up to L = 10 um
XMSU1 SU VSS SU2 VDDA sg13_lv_pmos w=0.5u l=10u
XMSU2 SU2 VSS SU3 VDDA sg13_lv_pmos w=0.5u l=10u
XMSU3 SU3 VSS SU4 VDDA sg13_lv_pmos w=0.5u l=10u
XMSU4 SU4 VSS VDDA VDDA sg13_lv_pmos w=0.5u l=10u
* sense device, twice the diode's width, holds SU near VSS once the cell runs
XMSN SU NG VSS VSS sg13_lv_nmos w=60u l=2u ng=6
XMSK PB SU VSS VSS sg13_lv_nmos w=1u l=1u
.ends ptat
