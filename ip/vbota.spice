* VB replica-loop OTA
.subckt vbota VREP VK VB IBOTA VDDA VSS

* bias diode on IBOTA and mirrors; the tail takes 5 uA to keep the unity-gain
* frequency below 1 MHz, where the VK node (about 0.3 MOhm) still holds still
XMB IBOTA IBOTA VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4
XMT TAIL IBOTA VDDA VDDA sg13_lv_pmos w=12u l=1u ng=2
XMCB VCN IBOTA VDDA VDDA sg13_lv_pmos w=24u l=1u ng=4

* input pair, 60 um^2 each, 2.5 uA in weak inversion; VREP on the side whose
* current pulls VB down, so VB rises with VREP
XMI1 D1 VK TAIL TAIL sg13_lv_pmos w=20u l=3u ng=2
XMI2 D2 VREP TAIL TAIL sg13_lv_pmos w=20u l=3u ng=2

* input loads
XMN1 D1 D1 VSS VSS sg13_lv_nmos w=10u l=2u
XMN2 D2 D2 VSS VSS sg13_lv_nmos w=10u l=2u

* cascode bias, VCN about 0.25 V above the mirror outputs' gates
XMNCB VCN VCN VSS VSS sg13_lv_nmos w=1u l=2u

* pull-up path: copy of the VK side, folded into a PMOS mirror
XMN3 S3 D1 VSS VSS sg13_lv_nmos w=10u l=2u
XMNC3 E VCN S3 VSS sg13_lv_nmos w=10u l=1u
* long PMOS mirror for output resistance, small enough that its pole at E stays
* above 10 MHz
XMP1 E E VDDA VDDA sg13_lv_pmos w=8u l=4u
XMP2 VB E VDDA VDDA sg13_lv_pmos w=8u l=4u

* pull-down path: cascoded copy of the VREP side
XMN4 S4 D2 VSS VSS sg13_lv_nmos w=10u l=2u
XMNC4 VB VCN S4 VSS sg13_lv_nmos w=10u l=1u

* load and dominant pole, 20 pF (18 pF at cap wcs): holds the signal triode's kick under 1 mV
* and the unity-gain frequency under 1 MHz
XCB VB VSS cap_cmim w=116u l=116u
.ends vbota
