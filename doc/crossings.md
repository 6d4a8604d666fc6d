# Crossings of the ranges

The locked corners put supply, temperature and the resistor and capacitor corners
together in one way each (ss_cold: ss, 1.08 V, -40 C, wcs; ff_hot: ff, 1.32 V,
85 C, bcs). crossings/crossings.toml runs the shortest bench of each block at the
crossings that those two leave out, with every block a schematic (the Gaussian
core too), outside CI:

| corner | process | VDDA = VDDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_lowv_wcs | ff | 1.08 V | 85 C | wcs |
| tt_bcs_cold | tt | 1.20 V | -40 C | bcs |
| tt_wcs_hot | tt | 1.20 V | 85 C | wcs |

Figures below are from `make crossings` (`signoff run crossings/crossings.toml`)
on commit 0d0599d, except pulse_8ns at tt_bcs_cold, which failed its transient
operating point on the KLU solver in that run and comes from `signoff sim
crossings/crossings.toml pulse_8ns --corner tt_bcs_cold` on commit 0d0599d with the
deck on SPARSE (as it now is at 1.2 V). The coreprobe lines are from `signoff sim
crossings/crossings.toml coreprobe --corner tt,ss_cold_bcs,ff_hot_lowv_wcs` on the
same commit (`signoff run` skips coreprobe, which feeds no row). The run ended
SIGNOFF FAIL because that pulse_8ns run gave no value; every row that was measured
is met.

## Whole path (pulse_4ns, pulse_8ns, sigma_mid)

| corner | peak 4 ns (mV) | peak 8 ns (mV) | envelope error 4 / 8 ns (%) | sigma 4 ns / 8 ns (ns) | sigma_mid (ns) | strobe errors |
|---|---|---|---|---|---|---|
| tt | 167.8 | 164.3 | 2.88 / 2.49 | 4.08 / 8.16 | 8.16 | 0 |
| ss_cold_bcs | 132.0 | 126.5 | 3.55 / 2.74 | 4.05 / 7.70 | 7.70 | 0 |
| ff_hot_lowv_wcs | 118.8 | 121.4 | 2.65 / 2.70 | 4.14 / 8.70 | 8.70 | 0 |
| tt_bcs_cold | **196.6** | **190.5** | 3.61 / 2.98 | 3.97 / 7.70 | 7.70 | 0 |
| tt_wcs_hot | 137.7 | 138.4 | 2.75 / 2.50 | 4.12 / 8.42 | 8.43 | 0 |

The envelope, sigma, sequencing and the peak's floor of 100 mV hold at every
crossing. The peak now spans 119 to 197 mV over the crossings, against 47 to 167 mV
before the Gaussian core's, the Gilbert cell's and the driver's loads moved from
rsil to rppd (doc/failures.md). The peak now rises at cold: 197 mV at tt, -40 C,
bcs is above the 120 to 170 mV that the peak is held to (signoff/pending,
crossings). The likely cause, not yet probed, is that with rppd's small temperature
coefficient the carrier path's gm-set gains follow the devices' mobility. The
locked corners give 141 to 165 mV (README, CI run 10).

The signal follower's Miller capacitor (commit a56e59c) and its 6.2 kOhm nulling
resistor (commit ec63d09) lowered the 4 ns setting's output peak by 4 to 7 % and
then about 4 % more: at tt_bcs_cold it now gives 182.9 mV with 3.32 % envelope
error and sigma 3.98 ns (`signoff sim crossings/crossings.toml pulse_4ns --corner
tt_bcs_cold` on commit ec63d09; 188.2 mV on a56e59c). The other whole-path
crossings were not rerun.

## Loops and start-up

| corner | VB loop phase margin (deg) | signal follower phase margin (deg) | worst local loop (deg) | PTAT settled (us) | VB settled (us) | PTAT from forced zero (us) |
|---|---|---|---|---|---|---|
| tt | 83.0 | 64.6 | 64.6 | 5.97 | 7.48 | 5.22 |
| ss_cold_bcs | 87.0 | 65.9 | 65.9 | 5.85 | 7.72 | 4.91 |
| ff_hot_lowv_wcs | 79.9 | 60.9 | 60.9 | 4.21 | 6.15 | 2.81 |
| tt_bcs_cold | 86.0 | 65.3 | 65.3 | 5.65 | 7.33 | 4.90 |
| tt_wcs_hot | 80.4 | 59.7 | 59.7 | 5.03 | 6.79 | 5.29 |

The signal follower and worst local loop columns come from `signoff sim
crossings/crossings.toml loops` on commit 1c2df0c, the others from the run named above. All meet their rows (60, 45
and 10 us), the local loops by 14 degrees or more. The worst local loop at every
crossing is the signal follower at VSET 0.28 V, at rest or over the pulse's edge
(VTRI at VAPEX - 1.05 to - 0.9 VSET); the reference follower keeps 76.4 degrees or
more.

## Core probes (coreprobe, schematic core, mid setting)

| corner | least saturation margin (mV) | where | clamp at rest (uA) | clamp sense at the apex (uA) |
|---|---|---|---|---|
| tt | 28 | signal follower device | 28.0 | 0.13 |
| ss_cold_bcs | 34 | signal follower device | 16.7 | 0.12 |
| ff_hot_lowv_wcs | **-54** | reference follower's sink | 35.3 | 0.14 |

At ff, 1.08 V, 85 C the reference follower's sink leaves saturation by 54 mV and
the signal follower's sink keeps 3 mV: the core's follower stack runs out of
headroom at the low supply when hot, which the locked corners (ff_hot at 1.32 V)
do not show. The envelope error there is 2.7 %, and the case is recorded in
signoff/pending (crossings).
