* osage-pulse bench harness
* Each bench sets vset and tr (start of a 20 ns reset pulse, beyond the run
* if none), and drives STROBE, DATA, RANGE1, RANGE0 and HOLD itself through
* 50 ohm. Inputs change on falling clock edges (10 ns grid).

.include ip/osage_pulse.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* IP under test
Xip vdda vddd 0 ibias vset lop lon clk rst_n data strobe range1 range0 hold outp outn busy overrun
+ osage_pulse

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

* 100 MHz clock; inputs change on its falling edges; 100 ps edges, 50 ohm
VCLK clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
RCLK clk_s clk 50
VRST rst_s 0 pwl(0 0 2n 0 2.1n {vddd} {tr} {vddd} {tr+0.1n} 0 {tr+20n} 0 {tr+20.1n} {vddd})
RRST rst_s rst_n 50
* loads: 100 ohm differential and 0.3 pF each side; status pins into a gate
RLOAD outp outn 100
CLP outp 0 0.3p
CLN outn 0 0.3p
CBUSY busy 0 10f
COVR overrun 0 10f


