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

Every block is a hand-written schematic; the Gaussian core is drawn by a
KLayout script, passes DRC and LVS, and its extracted layout (wiring
capacitance) stands in for its schematic in every bench of the models
configuration. With the extracted core the whole path meets every row of the
specification at the three corners (mean power 6.48 mW at tt against 6.5 mW), a
timed real-number model follows the transistors' sigma within 3.1 %, and the
sequencer passes its Icarus bench and reset test and goes through the stock
OpenROAD flow with positive slack. `signoff run` ends SIGNOFF PASS on both
configurations. One stretch row is missed, and at the crossings of the ranges
the output peak reaches 183 mV at tt, -40 C with the bcs passives
(doc/crossings.md); these and the operating-point fallback are listed in
`signoff/pending`. doc/datasheet.md is the user guide, with every figure and its
source.

## Block diagram

```
 STROBE DATA RANGE1:0 HOLD CLK RST_N
    |
  [seq] --TRIG, RNG--> [trigen] --VTRI--> [gcore] --VG, VGREF--> [s2d] --YP, YN--> [gilbert] --MP, MN--> [driver] --> OUTP, OUTN
    |  <------DONE------'   ^  ^           ^ ^ ^  |                 ^ POL              ^ LOP, LON
    |  --POL--------------- | -|---------- | | |--|-----------------'
    |  --EN, HOLDQ--> [bias] <--RAMP--     | | |  '--VREP--> [vbota] <--VK-- [ptat] --ILIFT (VBL)--> gcore
 IBIAS ---------> [bias] --> branch currents; TAILEN = EN and (RAMP held 3 ns, or HOLDQ) to gilbert, driver
 VSET ----------> [vref] --VAPEX, VREST--> trigen;  --VGR, SEGL, SEGH--> gcore;  vbota --VB--> gcore
                  [ptat] --ISEGL, ISEGH (PTAT thresholds)--> vref
```

Below the top level, ip/osage_pulse_analog.spice wires the nine analog blocks
and their estimated wire loads; ip/osage_pulse.spice adds the sequencer.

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

Figures are from CI run 18 (`bash .ci/run` of commit 42fe2c5 in a fresh clone:
the whole `signoff run`, every block a schematic but the Gaussian core, which is
its extracted layout), except the settling after a finger switch, which is from
`signoff sim signoff/osage_pulse.toml fingerswitch --corner tt,ss_cold,ff_hot`
on commit 1023f1d (no row uses that bench, so CI does not run it).

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| supply VDDA = VDDD | 1.08 | 1.20 | 1.32 | V | specification |
| temperature | -40 | 27 | 85 | C | specification |
| carrier (LO input) | | 915 | | MHz | specification |
| LO input, peak differential | | 200 | | mV | architecture |
| IBIAS | | 10 | | uA | architecture |
| VSET | 0.28 | | 0.44 | V | architecture |
| VSET of the 4, 8 and 12 ns settings (codes 0, 2, 3) | | 0.356, 0.370, 0.406 | | V | pulse benches |
| sigma at those settings, tt | | 4.18, 8.25, 12.29 | | ns | pulse benches at tt |
| sigma covered | 3.68 | | 12.31 | ns | sigma_range (worst corner) |
| sigma at the mid setting, -40 to 85 C, all corners | 7.42 | 8.25 | 8.99 | ns | sigma_mid |
| peak differential output into 100 ohm | 125.9 | 158.0 | 160.6 | mV | pulse benches |
| envelope RMS error over +-3 sigma | | 2.52 | 2.85 | % of peak | pulse_8ns at tt; worst pulse bench |
| LO feedthrough below peak, worst of 20 seeds | 26.2 | | | dB | feedthrough at tt |
| mean power, one 12 ns pulse per 200 ns, tt | | 6.48 | | mW | pulse_12ns |
| sigma within 3 % again after a finger switch | 0.2 | 1 | 2.5 | us | fingerswitch, core alone (ss_cold, tt, ff_hot) |
| model's sigma against the transistors, worst of 4, 8 and 12 ns | | 2.29 | 3.10 | % | model bench (tt; worst ff_hot) |
| sequencer setup and hold slack, 100 MHz, 5 % derate | 1.79, 0.12 | | | ns | seq_flow (OpenROAD, slow and fast corners) |
| Gaussian core area | | 48,009 | | um^2 | layout, signoff/gcore.toml (reported, not bound) |
| sequencer area (cells, placed and routed) | | 2,074 | | um^2 | seq_flow (reported, not bound) |

## Results

Every row of the locked limits and the project's own rows, from CI run 18:
`signoff run signoff/osage_pulse.toml` (schematics, the Gaussian core extracted)
and `signoff run signoff/gcore.toml` (the extracted core alone; its row is also
given on the schematic core, from `signoff sim signoff/gcore.toml core
--schematic`). A row stands on the pending list until it holds at every corner.

| row | limit | unit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| fires_typical | <= 0 | strobes | 0 |  |  | met |
| fires | <= 0 | strobes | 0 | 0 | 0 | met |
| envelope_error_4ns | <= 5 | % | 2.577 | 2.571 | 2.847 | met |
| envelope_error_8ns | <= 5 | % | 2.525 | 2.415 | 2.812 | met |
| envelope_error_12ns | <= 5 | % | 2.482 | 2.173 | 2.552 | met |
| sigma_low | <= 4 | ns | 3.296 | 3.68 | 3.152 | met |
| sigma_high | >= 12 | ns | 13.22 | 14.97 | 12.31 | met |
| sigma_overlap | >= 0 | % | 12.94 | 10.96 | 19.16 | met |
| sigma_mid | >= 6.8 and <= 9.2 | ns | 8.107 to 8.254 | 8.831 to 8.99 | 7.424 to 7.535 | met |
| peak_4ns | >= 100 | mV | 147.7 | 146.2 | 125.9 | met |
| peak_8ns | >= 100 | mV | 158 | 154.2 | 136 | met |
| peak_12ns | >= 100 | mV | 160.6 | 155.7 | 139.4 | met |
| lo_feedthrough | >= 25 | dB | 26.2 to 60.25 |  |  | met |
| lo_feedthrough_stretch | >= 35 | dB | 26.2 to 60.25 |  |  | missed (stretch) |
| power | <= 6.5 | mW | 6.478 |  |  | met |
| vb_loop_phase_margin | >= 60 | deg | 80.47 | 84.22 | 79.56 | met |
| local_loops_phase_margin | >= 45 | deg | 62.15 | 61.38 | 52.00 | met |
| ptat_startup | <= 10 | us | 5.964 | 7.441 | 3.35 | met |
| model_sigma | <= 8 | % | 2.286 | 1.694 | 3.097 | met |
| seq_bench | <= 0 | checks | 0 |  |  | met (Icarus, no corner) |
| seq_reset | <= 0 | outputs | 0 |  |  | met (Icarus, no corner) |
| seq_routed | <= 0 | violations | 0 |  |  | met (OpenROAD) |
| seq_setup | >= 0 | ns | 1.79 |  |  | met (OpenROAD, slow and fast) |
| seq_hold | >= 0 | ns | 0.12 |  |  | met (OpenROAD, slow and fast) |
| sigma_mid_seeds | >= 6.8 and <= 9.2 | ns | 7.385 to 9.184 |  |  | met (stretch) |
| sequence | <= 0 | strobes | 0 | 0 | 0 | met |
| sequence_reset | <= 0 | strobes | 0 | 0 | 0 | met |
| ramp_up_down | <= 1 | % | 0.4368 | 0.4459 | 0.9094 | met |
| ramp_after_code_change | <= 1 | % | 0.4387 | 0.4431 | 0.4233 | met |
| core_b | <= 0.05 |  | 0.0347 | 0.03282 | 0.0452 | met |
| ptat_startup_slow | <= 10 | us | 0 | 0 | 0 | met |
| ptat_startup_forced | <= 10 | us | 5.217 | 6.493 | 0.4182 | met |
| core_envelope_error (extracted core alone) | <= 5 | % | 2.600 | 2.667 | 2.979 | met |

signoff labels these figures "on the schematic", as all blocks but the core are
schematics; every bench that holds the core simulates its extracted layout. On
the schematic core, core_envelope_error is 2.44 % at tt, 2.31 % at ss_cold and
2.76 % at ff_hot (`signoff sim signoff/gcore.toml core --schematic`, commit
ec63d09). Each planted fault is caught in CI run 18: the PTAT start-up device
left open (ptat_startup_forced), the ramp's two-unit up segment drawn with 16
fingers instead of 18 (ramp_up_down, 3.02 to 3.29 % over the corners), a held
strobe firing with the RANGE present when it fires instead of its own (seq_bench)
and a replica finger's drain strapped to the signal triode in the layout (LVS).

One stretch row is missed. LO feedthrough is 26.2 dB below the peak in the worst
of 20 seeds (sample 11; 35 dB is the stretch goal), 1.2 dB above the 25 dB row; 12
of the 20 seeds reach 35 dB, the median is 37.2 dB and the RMS leak over the 20
seeds is 33.8 dB below the mean peak. It stands in signoff/pending. sigma at the mid
setting over the 20 seeds spans 7.39 to 9.18 ns (mean 8.29 ns, 5.2 % per standard
deviation), so its stretch row is met, but the highest seed (sample 6) is only
0.016 ns inside 9.2 ns. The seeds' figures move one by one whenever the extracted
core's device list changes, because the core's devices then take other mismatch
draws. With each follower sink drawn as four units (six more devices) the worst
feedthrough seed went from sample 6 at 26.7 dB to sample 11 at 26.2 dB, and the
highest sigma from 9.26 to 9.18 ns (CI run 18 against CI run 17), while the
core's own row moved by under 0.001 %. At a matched corner the core leaks nothing,
so no systematic term changed.

The mid-setting pulse pair at tt, CI run 18, with the extracted core (written by
`python3 -m meas.plot build/signoff/osage_pulse/spec/pulse_8ns/tt
doc/pulse_8ns_tt.png`; `make pulse` writes the same plot to build/):

![pulse pair at the mid setting, tt](doc/pulse_8ns_tt.png)

## Blocks

Each block's bench figures below are from `signoff sim signoff/osage_pulse.toml
BENCH --corner tt --at temp=-40,27,85` on commit e974bd0, or on the commit that a
table or row names: the blocks' schematics,
with the Gaussian core extracted where a bench holds it (corelaw, loops, vbloop,
startup). The clamp currents are from `signoff sim crossings/crossings.toml
coreprobe --corner tt --at temp=-40,27,85`, which reads the schematic core's
devices by name.

**gcore** (ip/gcore.spice). The squarer's current kp/2 (s t)^2 flows in the signal
triode of resistance R, and the exponential pair gives I_ref exp(-R kp s^2 t^2 / 2 Ut).
The replica squarer at overdrive VSET drops VK = Ut ln 90 across the replica
triode, whose gate sits about 0.7 VK above VB (a third of the lift resistor is rppd,
so the lift falls against VK at cold), so R kp = 2 ln 90 Ut / VSET^2 and
sigma = VSET / (3 s) times the law ratio r. Flipped-voltage followers hold the
pair's sources; each carries a 0.35 pF Miller capacitor across its shunt with a
6.2 kOhm nulling resistor, whose zero sits near the loop's crossover, so that its
loop keeps its margin with the pair off or just on, at rest and over the pulse's
edge, where the triode node's impedance reaches the loop through the follower's
gate. The benches corelaw (DC, core alone, commit 3686a5f) and loops give:

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| law ratio r at VSET 0.36 V | 1.041 | 1.055 | 1.034 |
| finger state at VSET 0.36 V (fingers a side) | 9 | 5 | 5 |
| triode overdrive there (Ut) | 17.1 | 20.1 | 15.1 |
| b, worst over VSET ends and states | 0.038 | 0.035 | 0.037 |
| rest, least over VSET ends and states (sigma) | 3.22 | 3.23 | 3.24 |
| clamp current at rest (uA, schematic core) | 19.7 | 28.0 | 31.3 |
| clamp sense bias at the apex (uA, schematic core) | 0.13 | 0.13 | 0.13 |
| signal follower phase margin, least of its seven states from rest to the apex at VSET 0.28 and 0.44 V (deg, loops, extracted core, commit 1c2df0c) | 62.4 | 62.2 | 56.8 |
| reference follower phase margin, the same (deg) | 76.1 | 75.7 | 76.8 |
| rest clamp loop phase margin (deg) | 94.6 | 97.8 | 102.1 |

After VSET crosses a finger threshold, the finger decision (SEGL) switches once
(0.5 pF on each PTAT threshold keeps the hysteresis switch's kick below the
hysteresis), and the VB loop then takes microseconds to follow the new finger
count: pulses fired 20 ns after the switch are 7.9 to 11.2 % off the settled
sigma, 200 ns after it 1.1 to 5.9 %, and sigma is within 3 % again by 200 ns at
ss_cold, 1 us at tt and 2.5 us at ff_hot (fingerswitch, core alone with the
extracted core, the `signoff sim` runs named above). A switch happens only when VSET
or the temperature crosses a threshold, so after changing VSET across one you should
allow the settling time of the key-parameter table before relying on sigma.

**vbota and ptat** (ip/vbota.spice, ip/ptat.spice). A single-stage OTA drives VB
with 20 pF of MIM until the replica triode drops VK = Ut ln(18 x 5). vbloop and
startup give:

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| VB loop phase margin (deg, worst case, commit 3686a5f) | 83.7 | 80.7 | 78.8 |
| PTAT settled after a 1 us supply ramp (us) | 6.46 | 5.96 | 4.75 |
| VB settled (us) | 8.24 | 7.47 | 6.35 |

**trigen** (ip/trigen.spice). The ramp runs at s = I_unit N / C_ramp, N = 5, 7, 10,
14 by code; every segment always runs and is steered to the ramp or a dump. The
down sink holds its current down to 0.124 V at ss_cold, below the lowest rest
level there (0.158 V at VSET 0.44 V). The trigen bench gives (commit 9348364):

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| slope, code 0, up / down (mV/ns) | 32.69 / 32.76 | 32.84 / 32.80 | 32.99 / 32.91 |
| slope, code 1 | 23.37 / 23.48 | 23.44 / 23.54 | 23.51 / 23.64 |
| slope, code 2 | 16.52 / 16.51 | 16.56 / 16.57 | 16.59 / 16.61 |
| slope, code 3 | 11.87 / 11.83 | 11.91 / 11.88 | 11.93 / 11.88 |
| up against down, worst code (%) | 0.44 | 0.44 | 0.57 |
| first ramp after a code change against the second (%) | 0.37 | 0.44 | 0.48 |
| ramp top against VAPEX, over all ramps (mV) | 0.6 to 2.2 | -0.7 to 0.7 | -1.3 to 0.3 |
| down sink compliance, 1 % current loss (V) | 0.136 | 0.171 | 0.171 |

**vref** (ip/vref.spice). VAPEX replicates the squarer unit's threshold, VGR =
VAPEX - VSET, VREST = VAPEX - 1.15 VSET (rest at 3.2 sigma of the measured law),
and two comparators on VSET against PTAT references (about 0.38 and 0.43 V at
27 C, proportional to temperature) choose the finger state. Each reference
carries 0.5 pF, so the hysteresis switch's kick stays below the 3 % hysteresis.
The apex amplifier keeps 81.9 to 87.9 degrees of phase margin and the rest
amplifier 96.1 to 109.1 over -40 to 85 C at tt (loops, commit ea4fd01).

**s2d** (ip/s2d.spice). NMOS followers of 80 um^2 buffer VG and VGREF into a
degenerated NMOS pair of 160 um^2 a side; the gain is the ratio of the 1.2 kOhm
loads to the 390 ohm degeneration, and transmission gates swap the outputs by POL.

**gilbert** (ip/gilbert.spice). A folded MOS Gilbert cell: a degenerated NMOS lower
pair (79 ohm rsil), rsil-degenerated PMOS fold sources of 0.9 mA, a PMOS quad
driven by the AC-coupled LO and 1.34 kOhm rppd loads to VSS.

**driver** (ip/driver.spice). A degenerated pair (10 ohm between the sources) with
90 ohm rppd loads into the 100 ohm load, its tails on only while TAILEN is high.

**bias** (ip/bias.spice). The IBIAS mirror bank and TAILEN = EN and (RAMP, held
3 ns past its fall, or HOLDQ).

## Layout

layout/gcore.py draws the Gaussian core from the kit's PCells in rows: the squarer
and the replica squarer interleaved ABBA ABBA, the triode fingers in two rows
centred one above the other, each row holding as many signal as replica fingers of
every group (base, low, high) at positions that put each group's signal and replica
on one centroid, with a dummy at the centre of the longer row, the exponential pair
split ABBA, each array with dummies, the rppd load beside its twin, and each
follower sink as four units of the bias diode's size with a substrate tie between
units. The script prints each matched group's centroid offset (squarer, pair,
triode base, low and high) and stops where one is not zero. `make latchup`
(meas/latchup.py, part of `make test`) measures how far every part of the N+ area
outside the wells lies from a substrate tie and fails beyond LU.b's 20 um, because
the kit's own LU.b rule passes a shape once any part of it is that close. The worst
part lies 16.54 um from a tie (drawn layout, `make latchup` in CI runs 18 and 19),
in the middle of the exponential pair, and the group switches and the middle of the
longer triode row come within 1 um of that. Every finger is drawn as the schematic
gives it, and no finger is wider or longer than 10 um, the kit model's range (tests/test_device_range.py holds the
schematics, benches and layout script to it; doc/failures.md, Layout, tells why).
`make layout` writes build/gds/gcore.gds and `make layout-png` the picture below.
signoff/gcore.toml passes DRC (the kit's full deck) and LVS, and meets its one row,
the core's own envelope error at the 4 ns setting, on the extracted core at every
corner; signoff/osage_pulse.toml simulates the extracted core in every bench that
holds it. The loops bench opens each of the core's two followers between its
follower device's drain fingers and its drain node, a point that the whole loop
passes, in copies of the extracted core itself that meas/loops.py splits. The
copies take the levels of the whole macro resting at VSET 0.28 and 0.44 V, and
hold each follower at rest, over the pulse's edge (VTRI at VAPEX - 1.05, - 1.0,
- 0.95 and - 0.9 VSET), in the tail and at the apex; tests/test_loops_deck.py runs
that deck on a stand-in core with two loops of known margin. The estimated wire
loads between the blocks stay, as no top level is drawn.

![gcore layout](doc/gcore_layout.png)

## Model

model/osage_pulse.sv is a timed real-number model of the analog macro, stepped
every 10 ps. Its ramp rises at the up slope of the sampled code from VREST =
VAPEX - kappa VSET, turns over apex_turn_ns at VAPEX + apex_v and falls at the
down slope. The core gives

    g = peak(VSET) (exp(-(VAPEX - VTRI)^2 / 2 sv^2) + rest offset),  sv = r(state, VSET) VSET / 3

with r and the peak interpolated over three VSET points in the finger state that
VSET picks against the two thresholds. One pole (core_tau_ns, core_gain) follows
the core, and the carrier path is a1 g + a3 g^3 through a second pole
(chain_tau_ns, chain_gain) and a delay, times sin(LO phase - lag), plus the leak's
two terms, on while EN and (RAMP, held tail_hold_ns past its fall, or HOLDQ).
Every value comes from the parameter file that the model bench writes from block
runs at the same corner (meas/model.py, benches/model/): the core's DC law (nine
cases), four ramps, the core alone on a sharp triangle, and the carrier path
driven at VG (leak at both POL states, a slow gain ramp, a step, a 4 ns Gaussian).
The bench then runs the model in Icarus and the transistor path at the 4, 8 and
12 ns settings and prints sigma_err_pct, the largest difference. CI run 18:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| sigma, model against path, 4 ns setting (%) | +2.29 | +1.69 | +3.10 |
| sigma, 8 ns setting (%) | +1.08 | +1.63 | +2.04 |
| sigma, 12 ns setting (%) | +1.28 | +0.71 | +1.84 |
| peak, model against path, 4 / 8 / 12 ns (%) | -6.0 / -8.4 / -8.4 | -4.0 / -7.5 / -7.5 | -7.8 / -7.7 / -7.1 |
| law ratio r, mid VSET, state 1 | 1.030 | 1.039 | 0.981 |
| core pole (ns) and gain | 1.64, 0.981 | 1.22, 0.963 | 2.16, 1.019 |
| chain pole (ns) and delay (ns) | 0.94, 0.87 | 0.97, 0.93 | 0.97, 0.82 |
| ramp turn at the apex (ns) | 0.45 | 0.46 | 0.89 |

The model's sigma runs 0.7 to 3.1 % wide everywhere; doc/failures.md (Model) tells
how the first bench ran 5 to 12 % narrow and what fixed it. The model's peak runs 4
to 8 % low: it takes the core's gain from one sharp triangle, and that gain fell
from 1.04 to 0.98 at tt with the followers' 6.2 kOhm nulling resistor (CI runs 14
and 16), more than the path's peak fell at the 8 and 12 ns settings. The model
bench took 5 to 8 minutes a corner in CI run 18, with the other benches sharing the
cores.

## Sequencer

rtl/seq.sv samples STROBE, DATA and RANGE on CLK, opens EN with POL and the range
at once, and pulses TRIG one clock later. A strobe during a pulse waits one deep
with its own DATA and RANGE, a third sets OVERRUN, and HOLD opens the carrier path
with no ramp. tests/rtl/seq_tb.sv checks it around the model in Icarus against a
reference scoreboard: every strobe gives exactly one pulse of its own polarity and
width, with back-to-back and held strobes, OVERRUN, HOLD at both polarities, a
reset mid-pulse, and CLK and DONE at seeded random phase (seed 1, 200 random
strobes). tests/rtl/seq_reset_tb.sv fails on any X or Z at an output after reset.
scripts/seq_sim.py runs both (bench seq_sim) and prints failures and
unknown_outputs, 0 and 0 in CI run 18. flow/run.sh takes the same RTL through the
kit's stock OpenROAD flow (flow/config.mk: slow and fast corners, 5 % derate on
cells and nets, 100 MHz); meas/flow.py reads the route and final reports (bench
seq_flow): 0 route violations, setup slack 1.79 ns and hold slack 0.12 ns in CI
run 13, with 2,074 um^2 of cells. The whole-path decks keep the yosys netlist of
the same RTL (`make netlist`).

## Run time

CI run 19 (`bash .ci/run` of commit d881e15 in a fresh clone with an empty HOME, 8
cores, nothing else running) took 31.9 minutes and 214.7 CPU minutes in all (`time`:
213.5 user, 1.2 system), over the budget of 30 minutes on 8 cores and 200 CPU
minutes by 6 % and 7 % (signoff/pending, ci_time). CI run 18, of commit 42fe2c5 an
hour before (the same circuits and benches, every figure equal), took 32.4 and
221.3 minutes. The layout change in commit 42fe2c5 adds no simulation work:
pulse_4ns at tt takes the same 3,715 time points on it as on the commit before, and
run side by side the two took 84 and 98 s. CI run 17, of commit 1c2df0c, took 28.2
and 191.4 minutes, and CI run 16, of commit ec63d09, 23.2 and 156.6, on benches that
differ only in the loops bench's 50 ohm inputs. Between runs 17 and 18 trigen, which
holds no core, took 1.11 times as long and sequence, which holds the whole macro,
0.95 times, so most of the spread is this machine's, and the budget has too little
margin to absorb it. The loops bench takes 9.7 CPU minutes: each VSET end rests the
whole macro once for its levels, and the copies of the core then run without it. On
2 cores the same work needs at least 107 minutes, its CPU time shared by two, inside
CI's 2 hours by 13 minutes. The spec stage took 25.7 minutes and the planted faults, which
run after it, 3.9 minutes. The time of each bench's runs in CI run 19, from its run
folders (start to last write, so runs that shared the cores count their waiting
too):

| configuration | bench | runs | longest run (min) | all runs (CPU min) |
|---|---|---|---|---|
| osage_pulse | feedthrough | 20 | 1.9 | 34.8 |
| osage_pulse | pulse_12ns | 3 | 9.1 | 24.1 |
| osage_pulse | sigma_range | 3 | 7.7 | 20.8 |
| osage_pulse | model | 3 | 8.2 | 20.0 |
| osage_pulse | sigma_mid_seeds | 20 | 1.0 | 17.5 |
| osage_pulse | pulse_8ns | 3 | 6.5 | 16.3 |
| osage_pulse | sigma_mid | 9 | 2.1 | 12.5 |
| osage_pulse | sequence | 3 | 4.6 | 10.2 |
| osage_pulse | sequence_reset | 3 | 4.6 | 10.0 |
| osage_pulse | loops | 3 | 3.4 | 9.7 |
| osage_pulse | trigen | 3 | 2.4 | 6.8 |
| osage_pulse | fault trigen_up_segment (trigen) | 3 | 2.3 | 6.3 |
| osage_pulse | pulse_4ns | 3 | 2.9 | 6.1 |
| osage_pulse | corelaw | 3 | 1.4 | 3.9 |
| osage_pulse | startup_slow | 3 | 1.1 | 3.1 |
| gcore | core | 3 | 1.3 | 2.4 |
| osage_pulse | startup_forced | 3 | 0.8 | 2.2 |
| osage_pulse | fault ptat_startup_open (startup_forced) | 3 | 0.8 | 2.2 |
| osage_pulse | startup | 3 | 0.7 | 2.0 |
| osage_pulse | seq_flow | 1 | 1.2 | 1.2 |
| osage_pulse | vbloop | 3 | 0.5 | 1.1 |
| osage_pulse | seq_sim | 1 | 0.1 | 0.1 |
| osage_pulse | fault seq_held_range (seq_sim) | 1 | 0.1 | 0.1 |
total CPU min 213.4067594408989

The whole-IP benches, with the sequencer's cells, are the long ones. Their DC
operating point fails at ss_cold and is taken from a 20 us transient (op_fallback
in signoff/pending). The two sequence decks use the KLU solver at every corner,
and pulse_8ns and pulse_12ns below 1.1 V. At ss_cold KLU takes a quarter to half
of SPARSE's time on these decks (pulse_12ns 6.5 against 29 minutes), and at 1.2 V
it saves nothing. The loops bench's decks use KLU too: its resting macro takes its
operating point from the transient from zero on it, and its blocks deck's DC steps
fail at ss, 1.08 V, -40 C on SPARSE. Every other deck stays on SPARSE, because with
KLU their transient operating points failed (CI run 6, and pulse_8ns at tt, -40 C,
bcs in the crossings; doc/failures.md). The strobe sequences are two benches of 160 ns that
run side by side, and their rows come first among the project's rows, since
signoff starts runs in row order.

The benches run at ngspice's default reltol (1e-3) with gear integration. The
same pulse_4ns run at tt (CI run 4's folder, commit 06748e9) with reltol=1e-4 gives an envelope
error of 3.02 % against 3.04 %, a peak of 169.6 against 167.9 mV and sigma 4.118
against 4.125 ns.

## Running it

You need the tools of the IHP SG13G2 analog flow on PATH: `signoff` (the
project's sign-off command), ngspice 45 with the kit's OSDI models, KLayout,
Magic and netgen (which signoff's DRC and LVS call), yosys, Icarus Verilog 13,
OpenROAD with the stock flow scripts (`$FLOW_HOME`, default /opt/orfs/flow), the
kit under `$PDK_ROOT`, and Python 3. `signoff` judges each configuration in
`signoff/`; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`.

The main job, the mid-setting pulse pair at tt with its figures and a plot of the
output and its envelope (written to build/pulse_8ns_tt.png):

    make pulse

The tests (the core's substrate tie distance, unit tests of the measurement,
model, records and netlist code, then `signoff run` on signoff/osage_pulse.toml
and signoff/gcore.toml):

    make test

Both install the Python packages they import (numpy, scipy, matplotlib,
klayout, pytest). CI runs `bash .ci/run`, which runs `make test` and prints
`signoff/pending`. Outside CI, `make crossings` runs each block's shortest bench
at the crossings of the ranges (doc/crossings.md), `signoff sim
crossings/crossings.toml coreprobe` reads the schematic core's saturation margins
and clamp currents, `signoff sim signoff/osage_pulse.toml fingerswitch` runs the
finger-switch bench (no row uses these two, so `signoff run` skips them),
`make sigma-seeds` the 20-seed sigma_mid run, and `make seq-flow` the sequencer's
OpenROAD flow on its own. `make records` runs the model bench at tt and the
records too long for CI (doc/records.md, about 9 minutes on one core), and
`make plots` draws the datasheet's plots from the run folders that CI leaves in
build/signoff (doc/plots.txt).

## Repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, the analog macro and the top level |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the analog macro |
| flow/ | the sequencer's OpenROAD flow configuration and script |
| layout/ | the Gaussian core's layout script and its picture script |
| benches/ | ngspice decks that signoff runs at every corner, the model bench's block decks (benches/model/) and the model's Icarus testbenches |
| meas/ | measurement: envelope fit, pulse count and polarity, feedthrough, ramp slopes, the model bench, flow reports, records and plots, the substrate tie distance of the drawn core |
| scripts/ | build step that writes the synthesised sequencer as SPICE, the sequencer's Icarus runner |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | the configuration for the crossings, run outside CI |
| records/ | the configuration for the noise record, run outside CI |
| tests/ | unit tests, the sequencer testbench, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, design review, failures, crossings, records, plots |
