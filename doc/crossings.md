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
on commit 06748e9, and the coreprobe lines from `signoff sim
crossings/crossings.toml coreprobe --corner tt,ss_cold_bcs,ff_hot_lowv_wcs` on
commit e974bd0 (same circuits; `signoff run` skips coreprobe, which feeds no row).
The run's verdict is SIGNOFF FAIL: the peak rows miss at two crossings.

## Whole path (pulse_4ns, pulse_8ns, sigma_mid)

| corner | peak 4 ns (mV) | peak 8 ns (mV) | envelope error 4 / 8 ns (%) | sigma 4 ns / 8 ns (ns) | sigma_mid (ns) | strobe errors |
|---|---|---|---|---|---|---|
| tt | 166.8 | 163.5 | 2.83 / 2.44 | 4.07 / 8.14 | 8.14 | 0 |
| ss_cold_bcs | **94.6** | **90.1** | 3.21 / 2.49 | 4.16 / 7.91 | 7.88 | 0 |
| ff_hot_lowv_wcs | **46.8** | **53.6** | 2.29 / 2.85 | 3.85 / 8.54 | 8.49 | 0 |
| tt_bcs_cold | 144.7 | 139.6 | 3.07 / 2.49 | 3.89 / 7.55 | 7.54 | 0 |
| tt_wcs_hot | 112.3 | 115.4 | 2.87 / 2.94 | 4.02 / 8.53 | 8.50 | 0 |

The envelope, sigma and sequencing hold at every crossing. The peak (at least
100 mV) does not:

- **ff, 1.08 V, 85 C, wcs: 47 to 55 mV.** The core's own swing there is 129 mV
  (VGREF - VG, pulse_4ns), larger than at tt (98 mV), but the output is 53 mV: the
  carrier path's gain falls from 1.6 at tt to 0.4. At the low supply and high
  temperature with the high-resistance corner the path runs out of headroom: the
  Gilbert and driver loads are rsil (+3100 ppm/K, 14 % high at wcs), their drops
  grow 35 %, the driver pair leaves saturation by 0.25 V and the quad by 0.13 to
  0.15 V, and the gains at the peak fall from 1.70 to 1.06 (Gilbert) and 0.75 to
  0.27 (driver), from a scratch copy of pulse_4ns read at the peak. rppd loads
  give 131 mV there but 180 mV at tt (doc/failures.md).
- **ss, 1.08 V, -40 C, bcs: 90 to 95 mV.** Here the core's own swing is only
  47 mV (the low end of core_peak_window), and the carrier path's gain of about 2
  does not make up for it.

Both stand in signoff/pending (crossing_peak). The locked corners do not hold
these combinations: ss_cold gives 129 to 132 mV and ff_hot 162 to 164 mV (README).

## Loops and start-up

| corner | VB loop phase margin (deg) | signal follower phase margin (deg) | trigen boost phase margin (deg) | PTAT settled (us) | VB settled (us) | PTAT from forced zero (us) |
|---|---|---|---|---|---|---|
| tt | 83.1 | 53.3 | 102.6 | 5.97 | 7.48 | 5.22 |
| ss_cold_bcs | 87.0 | 50.2 | 96.3 | 5.85 | 7.71 | 4.90 |
| ff_hot_lowv_wcs | 80.1 | 61.5 | 95.6 | 4.21 | 6.15 | 2.82 |
| tt_bcs_cold | 86.1 | 52.8 | 96.5 | 5.65 | 7.33 | 4.90 |
| tt_wcs_hot | 80.6 | 54.5 | 98.9 | 5.03 | 6.78 | 5.29 |

All meet their rows (60, 45 and 10 us).

## Core probes (coreprobe, schematic core, mid setting)

| corner | least saturation margin (mV) | where | clamp at rest (uA) | clamp sense at the apex (uA) |
|---|---|---|---|---|
| tt | 28 | signal follower device | 28.0 | 0.13 |
| ss_cold_bcs | 34 | signal follower device | 16.7 | 0.12 |
| ff_hot_lowv_wcs | **-54** | reference follower's sink | 35.1 | 0.14 |

At ff, 1.08 V, 85 C the reference follower's sink leaves saturation by 54 mV and
the signal follower's sink keeps 3 mV: the core's follower stack runs out of
headroom at the low supply when hot, which the locked corners (ff_hot at 1.32 V)
do not show. Recorded in signoff/pending (crossing_peak) with the peak.
