* bias current bank and tail enable
.subckt bias IBIAS EN HOLDQ RAMP TAILEN IBTRI IBREF IBOTA IBCORE IBS2D IBGIL IBDRV VDDA VSS

* input diode, 10 uA at about 2.5 uA per square
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XC0 IBIAS VSS cap_cmim w=10u l=10u

* 1:1 sinks for the other blocks; L=4u keeps the copy error small over 0.25 V to VDDA
XM1 IBTRI IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XM2 IBREF IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XM3 IBOTA IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XM4 IBCORE IBIAS VSS VSS sg13_lv_nmos w=2u l=4u

* PMOS diode fed by a 1:1 sink, sources for the RF references
XM5 pref IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XMP0 pref pref VDDA VDDA sg13_lv_pmos w=4u l=2u
XCP VDDA pref cap_cmim w=10u l=10u
* IBS2D 10 uA, IBGIL 50 uA, IBDRV 50 uA, each sourced into the block's NMOS diode
XMP1 IBS2D pref VDDA VDDA sg13_lv_pmos w=4u l=2u
XMP2 IBGIL pref VDDA VDDA sg13_lv_pmos w=20u l=2u ng=5
XMP3 IBDRV pref VDDA VDDA sg13_lv_pmos w=20u l=2u ng=5

* TAILEN = EN and (RAMP or HOLDQ): OAI21 then three inverters
XMA1 oai RAMP na VDDA sg13_lv_pmos w=2u l=0.13u
XMA2 na HOLDQ VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMA3 oai EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMA4 oai EN nb VSS sg13_lv_nmos w=1u l=0.13u
XMA5 nb RAMP VSS VSS sg13_lv_nmos w=1u l=0.13u
XMA6 nb HOLDQ VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI1 i1 oai VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI2 i1 oai VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMI3 i2 i1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMI4 i2 i1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XMI5 TAILEN i2 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMI6 TAILEN i2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u
XCW TAILEN VSS cparasitic c=20f
.ends bias
