# osage-pulse

osage-pulse is a transistor-level pulse generator for a sub-GHz impulse-radio
transmitter on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -40 to 85 C). On every
strobe it sends one real Morlet wavelet, a 915 MHz carrier under a Gaussian
envelope e^(-t^2/2 sigma^2), into a 100 ohm differential load, with the
carrier's sign set by the data bit (BPSK). sigma is set from 4 to 12 ns by a
two-bit range code and a ground-referenced voltage VSET. The envelope comes from
a weak-inversion Gaussian core: a saturated PMOS squares a triangular ramp whose
apex sits at its threshold, a triode NMOS turns that current into a voltage, and
a weak-inversion pair makes its exponential. A replica loop sets the triode's
gate so that sigma = VSET / (3 s), with s the ramp's slope.

This is the first cut: every block is a hand-written schematic, the whole path
runs at every corner, and nothing is drawn yet.

## Block diagram

```
 STROBE DATA RANGE1:0 HOLD CLK RST_N
    |
  [seq] --TRIG, RNG--> [trigen] --VTRI--> [gcore] --VG, VGREF--> [s2d] --YP, YN--> [gilbert] --MP, MN--> [driver] --> OUTP, OUTN
    |  <------DONE------'   ^  ^           ^  ^  |                 ^ POL              ^ LOP, LON
    |  --POL--------------- | -|---------- | -|--|-----------------'
    |  --EN, HOLDQ--> [bias] <--RAMP--     |  |  '--VREP--> [vbota] <--VK-- [ptat]
 IBIAS ---------> [bias] --> branch currents; TAILEN = EN and (RAMP or HOLDQ) to s2d, gilbert, driver
 VSET ----------> [vref] --VAPEX, VREST--> trigen;  --VGR, SEG--> gcore;  vbota --VB--> gcore
```

| block | file | function |
|---|---|---|
| seq | rtl/seq.sv | strobe to EN, POL, RANGE and TRIG; held strobe, OVERRUN, HOLD, reset |
| bias | ip/bias.spice | IBIAS mirror bank, tail enable |
| vref | ip/vref.spice | VAPEX (squarer threshold replica), VGR = VAPEX - VSET, VREST = VAPEX - 16/15 VSET, SEG |
| trigen | ip/trigen.spice | current-steered triangle on a MIM capacitor, 4 range codes, apex lead compensation |
| gcore | ip/gcore.spice | squarer, triode groups, follower-isolated exponential pair, rsil load and twin |
| ptat | ip/ptat.spice | weak-inversion PTAT cell with start-up, VK = Ut ln 90 |
| vbota | ip/vbota.spice | single-stage OTA with 20 pF on VB, sets VREP = VK |
| s2d | ip/s2d.spice | degenerated pair, transmission-gate polarity swap |
| gilbert | ip/gilbert.spice | folded MOS Gilbert cell, on-chip LO coupling and bias |
| driver | ip/driver.spice | resistively loaded pair into 100 ohm |
| top | ip/osage_pulse.spice | wires the blocks, with estimated wire loads |

## Signals

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, 1.08 to 1.32 V (equal), ground |
| IBIAS | input | 10 uA bias current into the IP |
| VSET | input | sigma setting, 0.28 to 0.44 V, ground referenced |
| LOP, LON | input | 915 MHz LO, 200 mV peak differential, AC-coupled on chip |
| CLK | input | 100 MHz sequencer clock |
| RST_N | input | asynchronous reset, active low; returns the ramp to rest |
| STROBE | input | one-clock strobe: send one pulse |
| DATA | input | pulse polarity, sampled with its strobe (1: carrier in phase with the LO) |
| RANGE1, RANGE0 | input | range code, sampled with its strobe (0: fastest ramp, smallest sigma) |
| HOLD | input | holds the carrier path on with no pulse, POL taken from DATA (test of LO feedthrough) |
| OUTP, OUTN | output | differential pulse into 100 ohm |
| BUSY | output | a pulse is running or one is waiting |
| OVERRUN | output | a strobe arrived while one was already waiting; cleared by reset |

## Key parameters

RESULTS_KEY

## Results

RESULTS_TABLE

## Running it

You need the tools of the IHP SG13G2 analog flow on PATH: `signoff` (the
project's sign-off command), ngspice 45 with the kit's OSDI models, yosys and
Icarus Verilog, the kit under `$PDK_ROOT`, and Python 3 with numpy, scipy,
matplotlib and pytest. `signoff` judges the whole configuration; its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`.

The main job, the mid-setting pulse pair at tt with its figures and a plot of the
output and its envelope (doc/pulse_8ns_tt.png):

    make pulse

The tests (unit tests of the measurement and netlist code, the sequencer's RTL
test, then `signoff run` on signoff/osage_pulse.toml):

    make test

CI runs `bash .ci/run`, which installs the Python packages, runs `make test` and
prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks that signoff runs at every corner |
| meas/ | measurement: envelope fit, pulse count and polarity, feedthrough |
| scripts/ | build step that writes the synthesised sequencer as SPICE |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests, the sequencer testbench and test inputs (tests/cases/) |
| doc/ | design review, failures, plots |
