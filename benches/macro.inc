* osage-pulse analog macro harness
* The bench stands in for the sequencer: it drives TRIG, POL, EN, HOLDQ,
* RNG1 and RNG0 through 50 ohm with 100 ps edges, on the sequencer's own
* grid (outputs change 0.3 ns after a rising edge of the 100 MHz clock at
* 5 + 10 k ns). Each bench sets vset and writes those sources itself.

.include ip/osage_pulse_analog.spice

* supply
VDDA vdda 0 {vdd}

* macro under test
Xip vdda 0 ibias vset lop lon rst_n trig pol en holdq rng1 rng0 done outp outn
+ osage_pulse_analog

* bias current and sigma setting, through 50 ohm
IIB 0 ibias_s dc 10u
RIB ibias_s ibias 50
VVSET vset_s 0 dc {vset}
RVSET vset_s vset 50

* LO: 915 MHz, 200 mV peak differential, 20 ns envelope ramp, through 50 ohm
BLOP lop_s 0 V = 0.1*min(time/20n, 1)*sin(2*3.14159265358979*915e6*time)
BLON lon_s 0 V = -0.1*min(time/20n, 1)*sin(2*3.14159265358979*915e6*time)
RLOP lop_s lop 50
RLON lon_s lon 50

* reset released at 2 ns, as the sequencer's is
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
RRST rst_s rst_n 50

* loads: 100 ohm differential and 0.3 pF each side; DONE into the sequencer's synchroniser
RLOAD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p
CDONE done 0 5f
