<!-- Written by `make records` (meas/records.py) from build/signoff/osage_pulse.sim.model/spec/model/tt/model.params (sha256 5efe8170616c, corner tt) and build/signoff/records.sim.noise_peak/spec/noise_peak/tt (corner tt). Do not edit. -->
# Records from the model and the schematic

These records come from one run of the model bench at tt. Its block runs wrote the real-number model's parameter file (build/signoff/osage_pulse.sim.model/spec/model/tt/model.params), which the two model records read in Icarus. The noise record is a small-signal analysis of the schematic at tt. In that run the model's sigma differed from the transistor path's by +2.29, +1.08 and +1.28 % at the 4, 8 and 12 ns settings, so read the VSET values below as the model's. Run `make records` to write this page again.

## Width against VSET

Source: model, corner tt. The one-pulse testbench (benches/model_pulse.sv) is run at every range code and at VSET from 0.28 to 0.46 V in steps of 10 mV. sigma is fitted to the output's envelope over +-3 sigma, as the sign-off benches measure it.

![sigma against VSET](./records_sigma.png)

VSET for each width, interpolated between sweep points, where the code reaches it:

| Code | sigma span (ns) | VSET for 4 ns (V) | VSET for 8 ns (V) | VSET for 12 ns (V) |
|---|---|---|---|---|
| 0 | 3.40 to 5.35 | 0.332 | outside | outside |
| 1 | 4.50 to 7.30 | outside | outside | outside |
| 2 | 6.16 to 10.23 | outside | 0.355 | outside |
| 3 | 8.42 to 14.14 | outside | outside | 0.392 |

sigma at each sweep point (ns):

| VSET (V) | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| 0.28 | 3.40 | 4.50 | 6.16 | 8.42 |
| 0.29 | 3.51 | 4.66 | 6.40 | 8.75 |
| 0.30 | 3.63 | 4.83 | 6.63 | 9.08 |
| 0.31 | 3.74 | 4.99 | 6.88 | 9.42 |
| 0.32 | 3.85 | 5.16 | 7.12 | 9.77 |
| 0.33 | 3.97 | 5.32 | 7.36 | 10.12 |
| 0.34 | 4.09 | 5.50 | 7.61 | 10.47 |
| 0.35 | 4.21 | 5.67 | 7.87 | 10.83 |
| 0.36 | 4.33 | 5.85 | 8.12 | 11.18 |
| 0.37 | 4.44 | 6.00 | 8.34 | 11.50 |
| 0.38 | 4.55 | 6.16 | 8.57 | 11.82 |
| 0.39 | 4.59 | 6.22 | 8.66 | 11.93 |
| 0.40 | 4.71 | 6.38 | 8.89 | 12.27 |
| 0.41 | 4.82 | 6.55 | 9.13 | 12.61 |
| 0.42 | 4.94 | 6.71 | 9.37 | 12.95 |
| 0.43 | 5.06 | 6.89 | 9.61 | 13.29 |
| 0.44 | 5.11 | 6.96 | 9.72 | 13.44 |
| 0.45 | 5.23 | 7.13 | 9.97 | 13.79 |
| 0.46 | 5.35 | 7.30 | 10.23 | 14.14 |

## Spectrum of a random BPSK train

Source: model, corner tt. benches/model_train.sv fires 256 pulses 200 ns apart, with POL drawn for each pulse from a fixed seed (915), EN high and HOLDQ low throughout, and the strobe timing of the one-pulse testbench. The output is written every 50 ps. The spacing is exactly 183 LO periods, so every pulse starts at the same LO phase.

![spectra of the three settings](./records_train.png)

| Setting | VSET (V) | Code | POL high | sigma (ns) | 99 % OBW (MHz) | OBW edges (MHz) | Carrier line (dB) | Line from POL imbalance (dB) |
|---|---|---|---|---|---|---|---|---|
| 4 ns | 0.356 | 0 | 130 of 256 | 4.28 | 134.8 | 847.6 to 982.4 | -47.4 | -47.4 |
| 8 ns | 0.370 | 2 | 130 of 256 | 8.34 | 68.9 | 880.6 to 949.4 | -44.5 | -44.5 |
| 12 ns | 0.406 | 3 | 130 of 256 | 12.47 | 46.3 | 891.9 to 938.1 | -42.7 | -42.7 |

The power spectral density is a Welch estimate over the whole train (Hann segments of 16384 points, 0.82 us, at half overlap). The occupied bandwidth is the band that holds 99 % of the power, with 0.5 % left out on each side. For the carrier line, the record is cut into one 200 ns piece per pulse, starting 30 ns before its trigger. The mean of the pieces is the train's coherent part. The carrier line is that part's 915 MHz component, in power, against the whole train's power. The last column is the line that the unequal count of the two polarities alone would leave, (mean POL as +-1)^2 times the line of a train of one polarity. sigma is fitted to the envelope of the mean pulse with its polarity removed.

Note that the measured line equals the imbalance's line at every setting. The model has no carrier term that does not follow POL at this corner (its leak parameters are 5.6e-14 and 6.9e-15 V), so the line here is set by the sequence alone, and a balanced sequence would remove it. The transistors' own carrier leak with mismatch is not in this record.

## Output noise at the pulse peak

Source: schematic, corner tt (1.2 V, 27 C), ngspice .noise in benches/noise_peak.sp, run through records/records.toml. This is an estimate. The deck holds the macro at the peak of a pulse at the 8 ns setting (VSET 0.370 V). Every block of the analog macro is live except trigen, whose ramp output VTRI is replaced by a source that follows VAPEX. At the apex the core's output has no slope against VTRI, so the ramp's own noise would not reach the output. RAMP and EN are driven high and HOLDQ low. The core stands 91.8 mV from its reference. The DC operating point solved directly (gmin stepping), so optran's transient fallback (doc/failures.md, op_fallback) did not run.

The LO is frozen at two phases by DC currents into the quad's gate bias resistors, with the LO port's 50 ohm sources left in place.

| LO phase | Quad gate difference (mV) | QA1 and QA2 (uA) | Density at 915 MHz (nV/rtHz) | RMS, 0.5 to 1.4 GHz (uV) | Peak / RMS (dB) |
|---|---|---|---|---|---|
| positive peak, quad steered | 200.9 | 0.3 and 100.2 | 6.40 | 210 | 57.7 |
| zero crossing, quad balanced | 0.0 | 42.1 and 42.1 | 5.91 | 178 | 59.2 |

The peak is the output envelope's peak at this setting in the model bench's transistor path, 162.1 mV (schematic with the extracted core, same run as the parameter file). Peak / RMS is 20 log10 of the peak amplitude over the RMS noise in the band.

With the LO frozen, the analysis is time-invariant, so it leaves out the noise that the switching quad moves from baseband onto the carrier. That part is estimated at the mixer's input (YP against YN) at the steered point, where the signal is the DC level of the pulse peak:

| Node | Signal at peak (mV) | Density at 10 MHz (nV/rtHz) | RMS, 1 to 450 MHz (uV) | Signal / RMS (dB) |
|---|---|---|---|---|
| mixer input | 120.8 | 50.9 | 555 | 46.8 |

The quad moves 1 to 450 MHz of baseband onto 0.5 to 1.4 GHz with the signal's own gain, so you should expect the output's ratio in that band near the mixer input's rather than near the frozen-LO figures. Added in power to the steered figure, the two give 46.4 dB. Noise below 1 MHz is left out, as it is slow against a pulse.
