# osage-pulse datasheet

osage-pulse sends one real Morlet wavelet on every strobe: a 915 MHz carrier under
a Gaussian envelope e^(-t^2/2 sigma^2), into a 100 ohm differential load, with the
carrier's sign set by the strobe's data bit (BPSK). You set sigma from 4 to 12 ns
with a two-bit range code and a ground-referenced voltage VSET. It is built for
the transmitter of a sub-GHz impulse radio on IHP SG13G2 (sg13_lv MOS), from 1.08
to 1.32 V and -40 to 85 C.

Inside, a triangle generator ramps VTRI from a rest level up to the threshold of a
saturated PMOS and back. The PMOS squares the ramp, a triode NMOS turns that
current into a voltage, and a weak-inversion pair makes its exponential, so the
core's output is a Gaussian in time. A replica loop sets the triode's gate so that
sigma = r VSET / (3 s), where s is the ramp's slope (chosen by the range code) and
r is close to 1. A single-to-differential stage with a polarity swap, a Gilbert
cell driven by your LO and a resistively loaded driver put the Gaussian onto the
carrier. A small sequencer turns strobes into triggers and opens the carrier
path only around each pulse.

Every figure below names its source: the schematic (every block a hand-written
schematic, with the Gaussian core's extracted layout in its place, as signoff
runs it), the real-number model, or the extracted core alone. Figures marked
"run" come from the sign-off run named in each section.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VDDD | supply | analog and logic supplies, 1.08 to 1.32 V, equal |
| VSS | supply | ground |
| IBIAS | input | 10 uA bias current into the IP |
| VSET | input | sigma setting, 0.28 to 0.44 V against VSS |
| LOP, LON | input | 915 MHz LO, 200 mV peak differential, AC-coupled inside |
| CLK | input | 100 MHz sequencer clock |
| RST_N | input | asynchronous reset, active low; returns the ramp to rest |
| STROBE | input | one clock high: send one pulse |
| DATA | input | polarity, sampled with its strobe (1: carrier in phase with the LO) |
| RANGE1, RANGE0 | input | range code, sampled with its strobe (0: fastest ramp, smallest sigma) |
| HOLD | input | holds the carrier path on with no pulse, POL from DATA (feedthrough test) |
| OUTP, OUTN | output | differential pulse into 100 ohm |
| BUSY | output | a pulse is running or one is waiting |
| OVERRUN | output | a strobe came while one was already waiting; cleared by reset |

Drive IBIAS, VSET, CLK and the LO through 50 ohm as the benches do; the inputs
are sampled on CLK's rising edge and may change on its falling edge.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA = VDDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| IBIAS | | 10 | | uA |
| VSET | 0.28 | | 0.44 | V |
| LO frequency | | 915 | | MHz |
| LO level, peak differential | | 200 | | mV |
| CLK | | 100 | | MHz |
| load, differential, and each side to VSS | | 100, 0.3 | | ohm, pF |

The corners that every row is held at are tt (typical devices and passives,
1.2 V, 27 C), ss_cold (slow devices, worst-case passives, 1.08 V, -40 C) and
ff_hot (fast devices, best-case passives, 1.32 V, 85 C).

## Using it

**Setting sigma.** Choose the range code for the width you need, then VSET within
the code. sigma grows in proportion to VSET inside a code and by about 1.4 times
from one code to the next slower one (ramp currents 14, 10, 7 and 5 units). At tt
the pulse benches use these settings (sigma from the schematic, CI run 18):

| setting | RANGE1:0 | VSET (V) | sigma at tt (ns) |
|---|---|---|---|
| 4 ns | 00 | 0.356 | 4.18 |
| 8 ns (mid) | 10 | 0.370 | 8.25 |
| 12 ns | 11 | 0.406 | 12.29 |

The model's sweep of every code over VSET is in the plots below. sigma is not
trimmed, so it moves with process and temperature (the sigma rows below), and
you should allow up to 2.5 us after VSET or the temperature crosses one of the
two finger thresholds before relying on sigma, while the replica loop follows the
new finger count (fingerswitch bench, core alone with the extracted core, commit
1023f1d). The thresholds are 0.38 and 0.43 V at tt, 0.28 and 0.32 V at ss_cold
and 0.49 and 0.55 V at ff_hot (schematic, the model bench's block runs in CI run
16); they are proportional to absolute temperature.

**Sending a pulse.** Hold STROBE high for one CLK cycle with DATA and RANGE set.
The sequencer samples them on CLK's rising edge, raises EN and sets POL and the
range at once, and pulses TRIG on the next rising edge. The ramp starts about
1 ns after TRIG, and the pulse's peak follows after the rise from rest to the
apex, kappa VSET / s with kappa = 1.15. The carrier path is on from the start of
the ramp to about 3 ns after the ramp is back at rest, so between pulses the
output is quiet. DATA 1 gives a carrier in phase with the LO, DATA 0 the inverse.

**Back-to-back strobes.** A strobe that comes while a pulse runs is stored with
its own DATA and RANGE and fires as soon as the ramp is back at rest. BUSY is
high while a pulse runs or one waits. A third strobe while one already waits is
dropped and sets OVERRUN, which only RST_N clears. One pulse per 200 ns is the
rate every power and spectrum figure below assumes.

**HOLD.** With HOLD high and no pulse running, the sequencer opens the carrier
path with POL taken from DATA and no ramp. The output then carries only the LO
feedthrough, which is how the feedthrough row is measured. Strobes wait while
HOLD is high.

**Reset.** RST_N low returns the ramp to rest, closes the window and clears the
sequencer. A reset in the middle of a pulse cuts it short; the next strobe after
release fires normally.

## Timing

From the model bench's transistor path (schematics with the extracted core) and
the sequencer's RTL, CI run 18 (below). TRIG rises one CLK cycle after the
rising edge that samples STROBE.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| STROBE sampled to TRIG | | 1 | | CLK cycle | RTL |
| TRIG to ramp start | 0.90 | 1.08 | 1.36 | ns | schematic, ramp block run |
| TRIG to pulse peak, 4 ns setting | 16.96 | 17.80 | 19.26 | ns | schematic, path |
| TRIG to pulse peak, 8 ns setting | 29.06 | 31.23 | 34.39 | ns | schematic, path |
| TRIG to pulse peak, 12 ns setting | 41.23 | 44.88 | 49.94 | ns | schematic, path |
| carrier path held on after the ramp reaches rest | 3.02 | 3.31 | 4.08 | ns | schematic, carrier block run |
| DONE against the ramp's down edge reaching rest | -0.92 | -0.71 | -0.15 | ns | schematic, ramp block run |
| EN and BUSY fall after DONE rises (no strobe waiting) | 2 | | 3 | CLK cycles | RTL |

The peak times differ across corners mostly because sigma itself does (sigma is
untrimmed). The rise from rest to the apex takes kappa VSET / s, about 3.3 sigma,
and the ramp's turn at the apex, the core and the carrier path add about 4 ns.

## Characteristics

Every row is held by `signoff run` at the three corners. The figures are from CI
run 18: `bash .ci/run` of commit 42fe2c5 in a fresh clone, which ends SIGNOFF
PASS on both configurations. "Schematic" means every block as its schematic with
the Gaussian core as its extracted layout (wiring capacitance), as every bench
that holds the core runs it. min and max are over the three corners (and over
-40, 27 and 85 C at each corner where the row says so); typ is tt.

| parameter | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| strobes without exactly one pulse of the right polarity, whole path | 0 | 0 | 0 | 0 | strobes | schematic |
| envelope RMS error over +-3 sigma, 4 ns setting | <= 5 | 2.57 | 2.58 | 2.85 | % of peak | schematic |
| envelope RMS error, 8 ns setting | <= 5 | 2.41 | 2.52 | 2.81 | % of peak | schematic |
| envelope RMS error, 12 ns setting | <= 5 | 2.17 | 2.48 | 2.55 | % of peak | schematic |
| smallest sigma (code 00, VSET 0.28 V) | <= 4 | 3.15 | 3.30 | 3.68 | ns | schematic |
| largest sigma (code 11, VSET 0.44 V) | >= 12 | 12.31 | 13.22 | 14.97 | ns | schematic |
| overlap of adjacent codes' sigma spans | >= 0 | 11.0 | 12.9 | 19.2 | % | schematic |
| sigma at the mid setting, -40 to 85 C | 6.8 to 9.2 | 7.42 | 8.25 | 8.99 | ns | schematic |
| sigma at the mid setting, 20 mismatch samples at tt (stretch) | 6.8 to 9.2 | 7.39 | 8.29 (mean) | 9.18 | ns | schematic |
| peak differential output, 4 ns setting | >= 100 | 125.9 | 147.7 | 147.7 | mV | schematic |
| peak differential output, 8 ns setting | >= 100 | 136.0 | 158.0 | 158.0 | mV | schematic |
| peak differential output, 12 ns setting | >= 100 | 139.4 | 160.6 | 160.6 | mV | schematic |
| LO feedthrough below the peak, 20 mismatch samples at tt | >= 25 (35 stretch) | 26.2 | | 60.2 | dB | schematic |
| mean power, one 12 ns pulse per 200 ns, tt | <= 6.5 | | 6.48 | | mW | schematic |
| ramp slope, up against down, worst code | <= 1 | 0.44 | 0.44 | 0.91 | % | schematic |
| first ramp after a range change against the second | <= 1 | 0.42 | 0.44 | 0.44 | % | schematic |
| VB loop phase margin | >= 60 | 79.6 | 80.5 | 84.2 | deg | schematic |
| least phase margin of the local loops | >= 45 | 52.0 | 62.2 | 62.2 | deg | schematic |
| PTAT cell settled after a 1 us supply ramp | <= 10 | 3.35 | 5.96 | 7.44 | us | schematic |
| PTAT cell settled after a forced zero-current state | <= 10 | 0.42 | 5.22 | 6.49 | us | schematic |
| pair current in the signal triode, b = R I / Ut | <= 0.05 | 0.033 | 0.035 | 0.045 | | schematic |
| core alone, envelope RMS error at the 4 ns setting | <= 5 | 2.60 | 2.60 | 2.98 | % of peak | extracted core |
| model sigma against the transistors, worst of 4, 8 and 12 ns | <= 8 | 1.69 | 2.29 | 3.10 | % | model and schematic |
| sequencer bench failures, reset test unknown outputs | 0 | | 0, 0 | | checks, outputs | RTL and model (Icarus) |
| sequencer routed, violations | 0 | | 0 | | violations | OpenROAD flow |
| sequencer setup slack, slow and fast corners, 5 % derate, 100 MHz | >= 0 | | 1.79 | | ns | OpenROAD flow |
| sequencer hold slack, same | >= 0 | | 0.12 | | ns | OpenROAD flow |

At the mid setting sigma is 8.11 to 8.25 ns at tt, 8.83 to 8.99 ns at ss_cold and
7.42 to 7.54 ns at ff_hot over -40 to 85 C. The peak is lowest at ff_hot, where
the carrier path's gain falls with the devices' gm and the passives run low.

One stretch goal, which gates nothing, is missed: LO feedthrough reaches 35 dB
in 12 of the 20 samples (worst 26.2 dB, sample 11), which stands in
signoff/pending. sigma at the mid setting stays inside 6.8 to 9.2 ns in all 20
samples, the highest (sample 6, 9.18 ns) by only 0.02 ns.

## Model

model/osage_pulse.sv (module osage_pulse_model) is a timed real-number model of
the analog macro for your chip-level simulations. It takes TRIG, POL, RNG1:0, EN,
HOLDQ, RST_N, a real VSET and a real LO phase, and gives RAMP, DONE, the ramp
VTRI, the envelope and the differential output OUTP - OUTN as reals. It reads
every parameter from a file (plusarg `+osage_params=FILE`) and stops on a missing,
unknown, repeated or unreadable one. The model bench (`signoff sim
signoff/osage_pulse.toml model --corner CORNER`) writes that file from block runs
at the corner: the core's DC law at three VSET points and three finger states,
the four ramps, the core's response to a sharp triangle, and the carrier path's
gain, phase, leak, poles and delays. The same bench then runs the model and the
transistor path (schematic, extracted core) at the three settings, CI run 18:

| setting | sigma, model / path (ns) | peak, model / path (mV) | TRIG to peak, model / path (ns) |
|---|---|---|---|
| 4 ns, tt | 4.28 / 4.19 | 138.9 / 147.8 | 16.88 / 17.80 |
| 8 ns, tt | 8.34 / 8.25 | 148.6 / 162.1 | 30.37 / 31.23 |
| 12 ns, tt | 12.47 / 12.32 | 151.3 / 165.2 | 44.09 / 44.88 |
| 4 ns, ss_cold | 4.58 / 4.50 | 140.4 / 146.2 | 18.47 / 19.26 |
| 4 ns, ff_hot | 4.03 / 3.91 | 116.0 / 125.9 | 15.90 / 16.96 |
| 12 ns, ff_hot | 11.49 / 11.28 | 133.5 / 143.7 | 40.59 / 41.23 |

The model's sigma runs 0.7 to 3.1 % wide of the transistors' at every setting and
corner, and its peak 4 to 8 % low. Without mismatch the block
runs see no LO leak (below 1e-13 V), so the model's feedthrough is that of a
perfectly matched die; take the feedthrough row above for a real one.

## Records

`make records` runs the model bench at tt and then three records that are too
long for CI: sigma against VSET for every code (model), the spectrum of a random
BPSK train (model) and the output noise at the pulse peak (an estimate from
ngspice .noise on the schematic). doc/records.md holds them with their run; the
figures below are from `make records` on commit ec63d09, at tt.

| setting | sigma (ns, model) | 99 % occupied bandwidth (MHz) | 915 MHz line against the train's power (dB) |
|---|---|---|---|
| 4 ns | 4.28 | 134.8 | -47.4 |
| 8 ns | 8.34 | 68.9 | -44.5 |
| 12 ns | 12.47 | 46.3 | -42.7 |

The train is 256 pulses 200 ns apart with a seeded random polarity (130 of 256
high). The line that remains is set by that imbalance alone, because the model
has no leak at a matched corner; a balanced sequence removes it, and a real die
adds its own feedthrough (the row above).

Output noise, from .noise at the operating point of the pulse's peak (8 ns
setting, LO frozen with the quad fully steered): 6.4 nV/rtHz at 915 MHz and
210 uV RMS over 0.5 to 1.4 GHz, 57.7 dB below the 162.1 mV peak. A frozen LO
leaves out the baseband noise that the switching quad moves onto the carrier; at
the mixer's input the signal is 46.8 dB above the noise over 1 to 450 MHz, so
expect about 46.4 dB at the output. Both are estimates, not a noise transient.

## Area

Reported, not bound.

| part | area (um^2) | source |
|---|---|---|
| Gaussian core, drawn (layout/gcore.py) | 48,009 | signoff/gcore.toml, CI run 18 |
| sequencer, standard cells placed and routed | 2,074 | OpenROAD flow, CI run 18 (core 5,951 at 30 % utilisation) |

The other analog blocks are not drawn yet, so the macro's area is not known.

## Plots

The output at the three settings at tt, with its envelope and the fitted
Gaussian (schematic, CI run 18, written by `make plots`; doc/plots.txt names
the run folders):

![pulses at 4, 8 and 12 ns, tt](pulse_envelopes_tt.png)

sigma against VSET for every range code at tt (model, `make records`):

![sigma against VSET](records_sigma.png)

LO feedthrough below the pulse peak in each of the 20 mismatch samples at tt
(schematic, CI run 18, `make plots`):

![feedthrough per sample](feedthrough_seeds_tt.png)

Spectrum of a random BPSK train, one pulse per 200 ns, at the three settings
(model at tt, `make records`):

![spectrum of a BPSK train](records_train.png)

The Gaussian core's layout (`make layout-png`). It passes the kit's DRC deck and
LVS, and every part of its N+ area lies within 16.54 um of a substrate tie,
against the 20 um of LU.b (drawn layout, `make latchup` in CI run 18):

![gcore layout](gcore_layout.png)

## Known limits

- The output peak is held to 100 mV at least, but over the crossings of the
  ranges that the locked corners leave out it reaches 183 mV at tt, -40 C with
  best-case passives (doc/crossings.md); the peak follows the carrier path's gm.
- The macro's DC operating point does not solve at ss_cold and at -40 C; every
  bench takes it from a 20 us transient (doc/failures.md). A simulation of your
  own should do the same.
- After VSET or the temperature crosses a finger threshold, sigma is off by up to
  11 % for 20 ns and settles within 3 % by 0.2 to 2.5 us (fingerswitch, commit
  1023f1d).
- sigma is untrimmed. Over corners and temperature it stays within 6.8 to 9.2 ns
  at the mid setting, but one of the 20 mismatch samples at tt is above 9.2 ns.
