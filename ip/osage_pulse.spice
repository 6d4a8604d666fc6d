* osage-pulse top level
.include ip/osage_pulse_analog.spice

.subckt osage_pulse VDDA VDDD VSS IBIAS VSET LOP LON CLK RST_N DATA STROBE RANGE1 RANGE0 HOLD
+ OUTP OUTN BUSY OVERRUN

* sequencer, kit standard cells on VDDD
Xseq CLK RST_N DATA STROBE RANGE1 RANGE0 HOLD DONE TRIG POL EN HOLDQ RNG1 RNG0 BUSY OVERRUN
+ VDDD VSS seq

* analog macro
Xa VDDA VSS IBIAS VSET LOP LON RST_N TRIG POL EN HOLDQ RNG1 RNG0 DONE OUTP OUTN
+ osage_pulse_analog
.ends osage_pulse
