Design review
=============

The plan was reviewed before any circuit was built (DR-1 to DR-10), again after
its revision (RV-1 to RV-10), and the first cut was reviewed twice: once by
reading the plan against the first circuits (R2-1 to R2-4) and once from the
first cut's CI run (C-1 to C-9). The layout (L-1 to L-3) and the model (M-1) added
their findings, and the plan's revision after the second cut was reviewed again
(RV-11 to RV-15, RV-16 from the loops at rest and RV-17 from where they are
opened); those rows are answered by the margin work that follows, and say where
each stands now. Each finding below names its failing case, its severity, the
fix, the bench, row or test that answers it, and what that run shows now. Unless
a row says otherwise, figures are from CI run 3 (``bash .ci/run`` of commit
e974bd0 in a fresh clone: the whole ``signoff run``, every block a schematic but
the Gaussian core, which is its extracted layout), and the block figures at tt
over -40 to 85 C from ``signoff sim ... --corner tt --at temp=-40,27,85`` on the
same commit.

.. list-table::
   :header-rows: 1
   :widths: 20 7 27 16 30

   * - Failing case
     - Severity
     - Fix
     - Answered by
     - What it shows now
   * - DR-1. The exponential pair's own current flows in the signal triode, so
       b = R I / Ut widens sigma 2.7 % per 0.1.
     - high
     - Flipped-voltage followers hold the pair's sources; the follower's shunt
       runs in weak inversion so its output resistance stays low.
     - corelaw (b_max)
     - b at most 0.038 over every VSET end and finger state, -40 to 85 C at
       tt (corelaw, ``signoff sim --at``); 0.033 to 0.045 at ss_cold and
       ff_hot; 0.042 at ff, 1.08 V, 85 C.
   * - DR-2. The triode's overdrive spans more than its near-linear window
       over VSET and temperature.
     - high
     - Three finger states (5, 7, 9 fingers a side) chosen by two comparators on
       VSET with PTAT thresholds and hysteresis.
     - corelaw (vov_ut, vbl_margin_v)
     - At the mid setting the chosen state keeps 15 to 20 Ut over -40 to 85 C
       at tt and 15 to 18 Ut at ss_cold and ff_hot. At the VSET ends (0.29 and
       0.44 V), in the state chosen there, 10.3 to 26.7 Ut over every corner and
       temperature run; the lifted gate stays 78 mV (tt, 1.08 V, 85 C, VSET
       0.44 V) or more below VDDA.
   * - DR-3. Window against ramp length, a strobe while busy, a reset mid-pulse.
     - high
     - Rest at VREST, RAMP and DONE from trigen, a held strobe fired after DONE,
       RST_N forcing rest.
     - rows sequence and sequence_reset (project); seq_bench
     - 0 strobes in error at every corner in both sequences, and 0 failed
       checks in seq_bench (CI run 13).
   * - DR-4. Apex comparator delay widens the 4 ns pulse.
     - high
     - Delay compensation through a lead node; the lead now comes from a ninth
       of each cascode, so the ramp's own current no longer crosses it.
     - trigen (apex_mv), pulse benches (apex_mv)
     - trigen bench: -0.7 to +0.6 mV at tt, -0.6 to +1.7 mV at ss_cold,
       -1.2 to +3.5 mV at ff_hot, against 5 mV. Closed.
   * - DR-5. The signal triode kicks VB.
     - medium
     - 20 pF of MIM on VB.
     - pulse benches (vb_kick_mv)
     - 0.45 mV at tt, 0.63 mV at ss_cold and 0.50 mV at ff_hot at the 4 ns
       setting, against 1 mV (``signoff sim`` of pulse_4ns, extracted core).
       The 1.2 to 1.5 mV on the earlier pending list came from a cut before
       the second; commit 5e2d7cb gives 0.52 mV at tt. Closed.
   * - DR-6. LO feedthrough: one POL state can hide the worse one; 20 seeds.
     - high
     - Both POL states held and checked; both leak terms printed per seed.
     - feedthrough, row lo_feedthrough (20 seeds)
     - See C-3.
   * - DR-7. sigma measured on the core instead of the pulse.
     - medium
     - Every sigma row fits the output envelope.
     - sigma_range, sigma_mid
     - The core's sigma is printed beside the output's (core_sigma_ns).
   * - DR-8. Amplitude spread and rsil's temperature coefficient.
     - medium
     - Resistor-ratio gains in the carrier path; the loads of the core, the
       Gilbert cell and the driver in rppd (+170 ppm/K) rather than rsil
       (+3100 ppm/K); crossings run.
     - peak rows; core (signoff/gcore.toml); doc/crossings.md
     - The core's own peak at the
       4 ns setting spans 65.7 to 112.7 mV over the corners (core, extracted,
       CI run 10),
       inside the plan's 60 to 120 mV. The output peak meets 100 mV at every
       corner (README) and at every crossing, 119 to 197 mV
       (doc/crossings.md); above 170 mV at tt, -40 C, bcs (open, crossings).
   * - DR-9. The sigma budget adds linearly; mismatch adds about 2 %.
     - medium
     - PTAT and OTA input devices of 60 um^2 or more.
     - row sigma_mid; stretch row sigma_mid_seeds (20 seeds at tt)
     - See the README's results table.
   * - DR-10. A linear driver's power over a clock-count window.
     - medium
     - Tails on only while the ramp runs, held 3 ns past RAMP (6 ns until
       the power row was found missed at 6.62 mW).
     - row power
     - See the README's results table.
   * - RV-1. The lift and a deeper rest saturate the signal triode at rest.
     - high
     - A clamp on TS referenced to VREP takes the rest current.
     - corelaw (ts_rest_v); coreprobe (clamp_rest_ua, clamp_sense_apex_ua),
       which reads the schematic core's devices
     - TS rests at 0.14 to 0.22 V over the corners; at tt the clamp takes 19.7
       to 31.3 uA at rest (-40 to 85 C), 16.7 uA at ss_cold and 35.1 uA at ff,
       1.08 V, 85 C, and 0.13 uA at the apex.
   * - RV-2. A 200 mV swing at VG breaks the pole, b and inversion budgets.
     - high
     - The swing is left at about 100 mV; offset is cut with input area VG does
       not see (NMOS followers of 80 um^2 into a 160 um^2 pair).
     - feedthrough (ahead_pct)
     - See C-3.
   * - RV-3. The rest level does not fit the ramp at ss_cold.
     - medium
     - Rest at 3.2 sigma of the measured law (VREST = VAPEX - 1.15 VSET); the
       trigen sink's compliance lowered.
     - corelaw (rest_sigma_min, vrest_min_v), trigen (compliance)
     - Rest at 3.21 to 3.24 sigma over -40 to 85 C at tt. With the sink's
       cascode bias lowered (vc2 into 230 kOhm), the sink holds its current down
       to 0.124 V at ss_cold (0.171 V at tt, 0.157 V at ff_hot; trigen bench,
       ``signoff sim`` of commit 09d3659), below the lowest VREST there, 0.158 V
       at VSET 0.44 V. Closed.
   * - RV-4. The run-time budget did not hold with the whole IP at ss_cold.
     - medium
     - The analog macro for the short benches, pulses spaced by DONE, the
       default reltol.
     - CI run time (README)
     - See the README's run-time table.
   * - RV-5. A +-5 % band on the law does not protect sigma_mid.
     - medium
     - r budgeted per corner at the mid setting.
     - corelaw (r_mid), sigma_mid (law_ratio)
     - See C-1.
   * - RV-6. A finger switch leaves the VB loop microseconds off.
     - high
     - The decision is static on VSET; a switch happens only when VSET or
       temperature crosses a threshold.
     - fingerswitch
     - fingerswitch (core alone, extracted core, ``signoff sim`` at tt,
       ss_cold and ff_hot on commit 1023f1d): VSET steps 25 mV past the low
       threshold and the core fires 20 ns, 200 ns, 1 us and 2.5 us after SEGL's
       last rise. With 0.5 pF on each threshold SEGL rises once (it toggled 5 to
       9 times before). sigma is 11.2, 7.9 and 9.0 % off at 20 ns (tt, ss_cold,
       ff_hot), 3.8, 1.1 and 5.9 % at 200 ns, and within 3 % by 1 us, 200 ns and
       2.5 us. The VB loop settles in microseconds after a switch, which is
       rare (VSET or temperature crossing a threshold); the README's
       key-parameter table states the settling time, and three attempts at
       faster settling on vbota are in doc/failures.md.
   * - RV-7. At 1.08 V and 85 C the band's top is above VB's ceiling.
     - high
     - No decision on VB; thresholds proportional to temperature.
     - corelaw at 1.08 V, 85 C
     - corelaw at 1.08 V, 85 C (``--at vdd=1.08 --at temp=85``) at tt, ss and
       ff: the mid setting takes 5 fingers with 15.1 to 15.7 Ut; at the VSET
       ends, in the state chosen there, the overdrive spans 10.3 to 24.1 Ut and
       the lifted gate stays 78 mV (tt), 206 mV (ss) and 111 mV (ff) below VDDA;
       r at the mid setting is 1.03 to 1.06 and b at most 0.042. Closed.
   * - RV-8. The r budget and the code overlap do not close.
     - medium
     - The lift (about 0.7 VK, tuned with the real pair); VSET spans 0.28 to
       0.44 V (1.57 times) in each code.
     - sigma_range (overlap_pct)
     - See the README's results table.
   * - RV-9. PMOS followers on VG cannot be biased.
     - medium
     - NMOS followers into an NMOS pair with one degenerated tail (a PMOS pair
       did not fit at ss_cold, 1.08 V).
     - DC sweeps of the s2d at ss_cold and at ff, 1.08 V, 85 C (block runs)
     - The tail keeps 0.13 V or more at ss_cold and 0.38 V at ff, 1.08 V,
       85 C, out to 150 mV of input.
   * - RV-10. The feedthrough budget left out how the worse state adds.
     - medium
     - Both terms held to about 1 % each.
     - feedthrough (ahead_pct, after_pct per seed)
     - See C-3.
   * - R2-1. A low-current diode mirror after the pair is off in the tails of a
       4 ns Gaussian.
     - high
     - The pair drives its resistor load directly, its sources on followers.
     - pulse_4ns (env_err_pct)
     - See the README's results table.
   * - R2-2. HOLD kept POL at its reset value.
     - high
     - A HOLD accepted with EN low sets POL from DATA.
     - seq_bench (HOLD at both polarities); feedthrough checks POL in each
       window
     - 0 failed checks (CI run 13).
   * - R2-3. A held strobe took DATA and RANGE when it fired.
     - high
     - DATA and RANGE stored with every accepted strobe.
     - seq_bench; sequence; planted fault seq_held_range
     - 0 failed checks; the planted fault, a held strobe firing with the RANGE
       present when it fires, is caught by seq_bench (CI run 13).
   * - R2-4. A 1 us supply ramp starts a PTAT cell whose start-up device is
       broken.
     - medium
     - Start-up device senses the gate line; rows ptat_startup_slow and
       ptat_startup_forced.
     - those rows; planted fault ptat_startup_open
     - The fault is caught by ptat_startup_forced at ss_cold (21.5 us against
       10 us); at tt the cell starts from leakage within 4.8 us.
   * - C-1. The sigma law ran 1.2 to 1.3 times wide.
     - high
     - Replica gate lifted by about 0.7 VK (PTAT copy in two thirds rhigh and
       one third rppd), finger states, clamp.
     - corelaw (r_mid), sigma_mid (law_ratio)
     - r at the mid setting is 1.055 at tt, -2.6 % from it at ss_cold and
       -2.7 % at ff_hot, inside the budget of +2 and -3 % (corelaw, extracted
       core, CI run 10). With all of the lift in rhigh ss_cold was -4.0 %; the
       rppd part's share of the fix relies on the locked corners pairing wcs
       with cold and bcs with hot (doc/failures.md).
   * - C-2. The ramp rested near 2.6 sigma.
     - high
     - VREST from the measured law.
     - corelaw (rest_sigma_min), pulse benches (rest_pct)
     - Rest at 3.26 sigma or beyond; rest level 0.2 to 0.3 % of the core's peak.
   * - C-3. LO feedthrough 15.4 dB in the worst of 20 seeds.
     - high
     - Large-area buffered s2d, degenerated mixer pair and fold sources.
     - row lo_feedthrough; feedthrough prints both terms per seed
     - See the README's results table.
   * - C-4. The first ramp after a range change ran 25 % fast; up and down
       slopes differed 2 to 8 %.
     - high
     - Every segment always runs and is steered at its cascode source.
     - trigen (first_vs_second_pct, updown_pct); pulse benches
     - First against second within 0.46 %, up against down within 0.75 % at
       every corner (trigen bench).
   * - C-5. The core's follower loop rang at 250 MHz.
     - high
     - 20 uA follower with a lead RC, then a wide short follower device.
     - row local_loops_phase_margin (bench loops)
     - loops opens both followers at their drain fingers from rest over the
       pulse's edge to the apex at both ends of VSET (RV-17), the rest clamp,
       trigen's two boost cases and vref's amplifiers. Closed.
   * - C-6. sigma_mid at ss_cold, -40 C failed its operating point; the peak at
       ss, 1.08 V, 85 C was near 100 mV.
     - medium
     - Where the DC solution fails, the operating point comes from a 20 us
       transient from zero (optran); cause open.
     - every bench at ss_cold; doc/crossings.md
     - Every deck solves at every corner in CI run 10 (commit 3686a5f). The DC
       steps still fail at ss_cold and at -40 C and the 20 us transient takes
       over; the DC point solves at once with the kit's resistors replaced by
       ideal ones (doc/failures.md; open, op_fallback).
   * - C-7. CI took 77 minutes.
     - high
     - The analog macro; whole-IP pulses spaced by DONE; default reltol.
     - CI run time (README)
     - CI run 12 (commit 1df4365) took 20.3 minutes on 8 cores and about 143
       CPU minutes: KLU in the whole-IP decks (pulse_8ns and pulse_12ns below
       1.1 V), the strobe sequences split in two and listed first (README,
       Run time).
       Closed.
   * - C-8. DR-4 and DR-5 open.
     - medium
     - As DR-4 and DR-5.
     - As DR-4 and DR-5
     - DR-4 and DR-5 closed.
   * - L-1. The drawn core missed core_envelope_error at ff_hot (6.5 %), its
       sigma 12 % wider than the schematic's.
     - high
     - Every MOS finger inside the model's 10 um range and drawn as the
       schematic gives it; the clamp's sense bias a 1/1 um device
       (doc/failures.md, Layout).
     - signoff/gcore.toml (core_envelope_error); tests/test_device_range.py
     - 3.1 % at tt, 2.9 % at ss_cold and 4.0 % at ff_hot on the extracted core.
       Closed.
   * - L-2. Signal and replica triode fingers were mirror images, centroids 2 to
       8 pitches apart.
     - medium
     - Two centred rows, each group common-centroid.
     - layout/gcore.py's centroid check
     - Offset 0 in every group. Closed.
   * - L-3. The middle of each follower sink lay 37 um from a substrate tie,
       against LU.b's 20 um, and the kit's deck passed it.
     - high
     - Each sink four units with a tie between units; the distance measured
       at every part of the N+ area (doc/failures.md, Layout).
     - ``make latchup`` (meas/latchup.py), in ``make test``
     - 16.54 um at worst on the drawn layout, in the middle of the exponential
       pair (CI run 18). Closed.
   * - M-1. The first model ran 5 to 12 % narrow at 4 ns (ff_hot 12.4 %).
     - high
     - The ramp's rounded apex, a pole and gain for the core and one for the
       chain, each taken from a block run (doc/failures.md, Model).
     - row model_sigma (bench model)
     - 2.13 % at tt, 2.21 % at ss_cold, 3.05 % at ff_hot (CI run 13). Closed.
   * - RV-11. A temperature-tracking driver tail and the power row cannot both
       hold.
     - high
     - Driver tail fixed; the Gilbert tail carries the temperature correction;
       power target 5.8 mW.
     - power; the crossings' peaks
     - Open, not built yet: 6.48 mW at tt, and the peak reaches 197 mV at tt,
       -40 C, bcs (pending crossings).
   * - RV-12. Mismatch has no room inside the 15 % row on every die.
     - high
     - Budget of 2 % of sigma per sd with named terms; the trim is later work.
     - sigma_mid_seeds
     - Open: 5.2 % per sd over the 20 seeds (CI run 18), against the 2 %
       budget; every seed inside 9.2 ns, the highest by 0.02 ns.
   * - RV-13. A current limit on the squarer cannot replace the rest clamp.
     - medium
     - The option is dropped.
     - none needed
     - Closed.
   * - RV-14. A self-releasing clamp is too slow at 4 ns.
     - medium
     - The clamp's gate path switched off by RAMP for the whole ramp.
     - pulse benches' half-width asymmetry; core bench's TS settling
     - Open, not built yet: the clamp still releases on its own.
   * - RV-15. A VGR of its own leaves the rest point off its sigma ratio.
     - medium
     - VGR and VREST from one V-to-I of VSET across matched R and kappa R.
     - sigma_mid_seeds (VGR - VAPEX and VREST - VAPEX per seed)
     - Open, not built yet: VGR is still tapped off VREST.
   * - RV-16. At rest the signal follower kept as little as 28 degrees; loops
       opened it only at the tail and apex.
     - high
     - Miller capacitor across the shunt.
     - loops, rest and edge cases
     - Closed; the margin as the loop is now opened is under RV-17.
   * - RV-17. loops split the follower inside its Miller loop: 54.7 degrees
       where the whole loop kept 43.7 (ff_hot, 0.28 V, edge).
     - high
     - Drain-finger split; Rz 6.2 kOhm.
     - loops, seven states, both followers
     - 52.0 degrees or more (CI run 18). Closed.
   * - C-9. Two review tables.
     - low
     - This table.
     - this file
     - One table.
