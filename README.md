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

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| supply VDDA = VDDD | 1.08 | 1.20 | 1.32 | V | specification |
| temperature | -40 | 27 | 85 | C | specification |
| carrier (LO input) | | 915 | | MHz | specification |
| LO input, peak differential | | 200 | | mV | architecture |
| IBIAS | | 10 | | uA | architecture |
| VSET | 0.28 | | 0.44 | V | architecture |
| sigma covered, tt | 3.74 | | 12.61 | ns | schematic, sigma_range at tt |
| peak differential output into 100 ohm | 116.9 | 157.9 | 165.9 | mV | schematic, pulse benches (min ss_cold 4 ns, typ tt 8 ns, max ff_hot 12 ns) |
| envelope RMS error over +-3 sigma | | 3.91 | 7.09 | % of peak | schematic, pulse_8ns at tt; pulse_4ns at ff_hot |
| mean power, one 12 ns pulse per 200 ns | 3.28 | 3.55 | 3.79 | mW | schematic, pulse_12ns (ss_cold, tt, ff_hot) |
| area | | | | | not reported: nothing is drawn yet |

## Results

Every row of the locked limits and the project's own rows, from one whole
`signoff run signoff/osage_pulse.toml` in CI on the schematic (no block is
drawn, so no figure is extracted). A row stands on the pending list until it holds
at every corner.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| fires_typical (pulse_8ns.pulse_errors) | 0 | 0 | | | met |
| fires (pulse_8ns.pulse_errors) | 0 | 0 | 0 | 0 | met |
| envelope_error_4ns (%) | <= 5 | 4.66 | 3.62 | 7.09 | pending |
| envelope_error_8ns (%) | <= 5 | 3.91 | 2.44 | 5.33 | pending |
| envelope_error_12ns (%) | <= 5 | 3.23 | 2.18 | 5.06 | pending |
| sigma_low (sigma_range.sigma_min_ns) | <= 4 | 3.74 | no figure (time limit) | 3.78 | pending |
| sigma_high (sigma_range.sigma_max_ns) | >= 12 | 12.61 | no figure (time limit) | 10.98 | pending |
| sigma_overlap (%) | >= 0 | 14.9 | no figure (time limit) | 11.7 | pending |
| sigma_mid (ns at -40 / 27 / 85 C) | 6.8 to 9.2 | 6.26 / 6.27 / 6.34 | no op / 6.99 / 7.05 | 5.52 / 5.53 / 5.66 | pending |
| peak_4ns (mV) | >= 100 | 156.6 | 116.9 | 158.2 | met |
| peak_8ns (mV) | >= 100 | 157.9 | 117.9 | 163.0 | met |
| peak_12ns (mV) | >= 100 | 158.7 | 118.1 | 165.9 | met |
| lo_feedthrough (dB, worst of 20 seeds at tt) | >= 25 | 15.4 | | | pending |
| lo_feedthrough_stretch (dB) | >= 35 (stretch) | 15.4 | | | printed only |
| power (mW) | <= 6.5 | 3.55 | | | met |
| vb_loop_phase_margin (deg) | >= 60 | 76.4 | 80.3 | 70.4 | met |
| ptat_startup (us, 1 us ramp) | <= 10 | 2.12 | 5.62 | 2.35 | met |
| ptat_startup_slow (us after a 1 ms ramp) | <= 10 | 0 | 0 | 0 | met (project row) |
| ptat_startup_forced (us after release) | <= 10 | 3.63 | 4.53 | 1.07 | met (project row) |
| sequence (pulse_errors) | 0 | 0 | 0 | 0 | met (project row; see below) |
| model_sigma (%) | <= 8 | | | | pending: model not built |
| seq_bench, seq_reset | 0 | | | | pending: Icarus bench around the model not built |
| seq_routed, seq_setup, seq_hold | 0, >= 0 | | | | pending: flow script not built |

Other figures of the same run: vb_kick_mv 0.43 to 0.82 at tt and up to 2.27 at
ff_hot (pulse_8ns), against the plan's 1 mV; apex overshoot (apex_mv) -1.9 to
7.8 mV; carrier phase behind the LO about 48 degrees; VB margin below
VDDA - 0.12 V 449 mV at tt. At ss_cold the sigma_range bench, eight whole-path
runs, is stopped by signoff's 30 minute limit, and the sigma_mid run at -40 C
there fails its operating point, so those cells carry no figure. The sequence
figures are the present post script's, run on that CI run's waveforms: the run
itself printed 1 at each corner, because its script did not judge a strobe that
arrives 45 ns after a reset's release and so counted that strobe's pulse as one
without a strobe.
The plot below is the pulse_8ns pair at tt (schematic), made by `make pulse` from an
earlier run of the same deck with a 50 ps step (sigma 6.49 and 8.01 ns there):

![pulse_8ns at tt](doc/pulse_8ns_tt.png)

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
