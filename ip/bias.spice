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
* IBS2D 10 uA, IBGIL 100 uA, IBDRV 200 uA, each sourced into the block's NMOS diode
XMP1 IBS2D pref VDDA VDDA sg13_lv_pmos w=4u l=2u
XMP2 IBGIL pref VDDA VDDA sg13_lv_pmos w=40u l=2u ng=10
XMP3 IBDRV pref VDDA VDDA sg13_lv_pmos w=80u l=2u ng=20

* Hold RAMP's fall about 3 ns (10 uA discharging 0.05 pF to the OAI threshold)
* before the tails turn off. RAMP falls as the ramp reaches its rest, while
* the pulse still lags through the core and s2d, and cutting its trailing tail
* there added up to 2 % of envelope error at ff_hot; 3 ns keeps it within 0.05 %
* of a 6 ns hold and saves 0.15 mW of mean power at tt.
XMH1 rampb RAMP VSS VSS sg13_lv_nmos w=1u l=0.13u
XMH2 rampb RAMP VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMH3 rhold rampb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMH4 rhold rampb hsink VSS sg13_lv_nmos w=1u l=0.13u
XMH5 hsink IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XCH rhold VSS cap_cmim w=5.7u l=5.7u

* TAILEN = EN and (RAMP held or HOLDQ): OAI21 then three inverters
XMA1 oai rhold na VDDA sg13_lv_pmos w=2u l=0.13u
XMA2 na HOLDQ VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMA3 oai EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMA4 oai EN nb VSS sg13_lv_nmos w=1u l=0.13u
XMA5 nb rhold VSS VSS sg13_lv_nmos w=1u l=0.13u
XMA6 nb HOLDQ VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI1 i1 oai VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI2 i1 oai VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMI3 i2 i1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMI4 i2 i1 VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XMI5 TAILEN i2 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMI6 TAILEN i2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u
XCW TAILEN VSS cparasitic c=20f
.ends bias
