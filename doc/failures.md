# Design failures

Each note gives what failed, its cause and the fix. Runs named here are block
benches made while the first cut was designed, unless a committed bench is named.

## Gaussian core and VB loop

**Diode mirror after the exponential pair too slow at 4 ns.** A 2.5 uA pair
feeding a gain-10 to 16 PMOS mirror cannot charge the mirror's gate in the tails
of a 4 ns Gaussian (C n Ut 2/sigma exceeds the current at 2 sigma). A first core
with follower isolation plus a cascode on the pair's drain still gave 5.4 % RMS
envelope error and sigma 4.66 ns for 4.0 at tt, core alone on an ideal loop. Fix:
every log-domain node was removed. Flipped-voltage followers hold the pair's
sources, the pair runs at 30 uA and drives the 2.0 kOhm rsil load directly. The
core alone then gave 3.54 % at 4 ns at tt.

**Pair current reached the triode through the follower.** With 5 uA standing
current and short devices the follower's output resistance was several hundred
ohms, so b was 0.3 to 0.5. Fix: longer follower devices and 20 uA standing. The
output resistance is now 45 to 90 Ohm at tt, which still leaves b at about 0.07
to 0.15, above the 0.05 budget (open).

**Follower oscillated once enlarged.** Two comparable poles at the shunt gate and
the output. A 1 pF compensation cap made the output inductive at signal
frequencies and the pulse lagged. Fix: a moderate shunt device and no cap.

**VB above 1 V needed at ss_cold.** The triode fingers were too narrow. Fix: 0.5 um
fingers widened to 0.75 um.

**Pair reference source in triode at ss_cold.** Its drain sat 95 mV below VDDA.
Fix: bias units widened to 24 um and the follower level lowered.

**VB loop phase margin 20 to 60 degrees.** The four loop cases of the first
vbloop deck shared one VK node, so their injections met there; a 3 MHz pole sat
at the OTA's PMOS mirror. Fix: one PTAT cell per case, a smaller mirror and the VB
capacitor raised to 20 pF.

**PTAT settled in 8 us with VK overshooting to 0.28 V.** About 7 pF on the PMOS
gate line at 0.12 uA. Fix: mirror ratio cut from 1:10 to 1:5 with 18 source-side
units, at twice the current.

**sigma 1.2 to 1.3 times VSET/(3 s).** The triode's resistance near V_DS = 0 is
lower than at the replica's operating point, by about 1 - n VK/(2 Vov), and the
pair's source slope in this kit is 0.85 to 0.93 of 1/Ut. Not fixed in the first
cut: the benches use the VSET that gives the named sigma at tt (0.305, 0.311 and
0.338 V for 4, 8 and 12 ns). A replica that measures the triode nearer its
small-signal resistance is the fix at the cause (open).

**A lift of 0.3 VK left the law ratio at 1.10 to 1.20.** The kit study behind the
plan used an ideal exponential after the triode; the real pair's source slope and
b add to the triode's term. Fix: the lift was tuned with the real pair in the
corelaw bench, to about 0.7 VK (the PTAT copy ILIFT in 126 um of rhigh).

**Follower lag widened the 4 ns sigma by about 12 %.** The follower loop crossed
near 170 MHz and, with the pair off, had 14 degrees at ss_cold (the 250 MHz
ringing seen in the first cut). Fix: 20 uA in the follower, a 40 uA standing
source and a lead RC of 3.9 kOhm and 0.15 pF at its drain; the worst margin is now
about 60 degrees.

**Saturated signal triode at rest cut the follower off.** TS rose to about 1 V
between pulses, so each leading edge began with a recovery (5.3 % core envelope
error at 4 ns). Fix: a clamp on TS referenced to VREP takes the rest current that
the triode cannot.

**Clamp sense current cost peak.** At 0.8 uA the sense device fed its current
into TS during the pulse and took 17 % of the core peak. Fix: cut to about
0.2 uA; about 10 % is still lost at 4 ns.

**Finger threshold moved the wrong way with temperature.** A fixed current in a
resistor follows the resistor's tempco. Fix: the thresholds are PTAT copies in
rhigh, so they move with Ut.

**Two finger groups left 7.7 Ut of overdrive at ff_hot.** Nine and thirteen
fingers could not span the window over temperature. Fix: three states of 5, 7
and 9 fingers per side, from two comparators on VSET.

**Pair reference source in triode at ss_cold, again.** With the faster follower
the reference follower's output XR rose to 0.59 V, PG to 1.035 V on a 1.08 V
supply, and the core's peak fell to 28 mV. Fix: a wide, short follower device
(64/0.5 um) lowers XR, and 96 um bias units lower the source's saturation
voltage; the source now has 59 mV of margin at ss_cold.

**b rose to 0.2 to 0.33 after the follower was widened.** The follower's drain,
one shunt VGS above VSS, left it no room to saturate, so the loop gain collapsed.
Fix: a shunt eight times wider, in weak inversion; b is 0.03 to 0.04.

**A 64/1 um follower rang at 250 MHz (25 degrees).** Its gate capacitance on TS
moved the pole. Fix: 64/0.5 um, the old gate area.

**Clamp sense current six times its ratio.** The narrow, short PMOS mirror ran
0.6 uA where 0.2 uA was meant, costing 10 % of the peak. Fix: L = 16 um.

**Core peak spread 56 to 129 mV over the corners.** The 4 ns setting's core peak
(signoff/gcore.toml, core, extracted) was 56 mV at ss_cold and 129 mV at ff_hot
against 60 to 120 mV. Cause: the load and its twin were rsil, whose +3100 ppm/K
and sheet corner set the peak against a fixed IBIAS. Fix: rppd loads (+170 ppm/K)
of the same 1.9 kOhm. The core peak is now 65.5, 96.5 and 113 mV at ss_cold, tt
and ff_hot with 2.93, 3.14 and 3.97 % envelope error (`signoff run
signoff/gcore.toml` on commit 12efd21, extracted), and pulse_4ns's output peak 151
mV at ss_cold and 145 mV at ff_hot against 132 and 162 before (`signoff sim` on the
same commit, extracted core).

**Law ratio 3.6 % low at ss_cold.** r at the mid setting was 1.055 at tt, 1.017 at
ss_cold and 1.048 at ff_hot (`signoff sim signoff/osage_pulse.toml corelaw
--corner X --schematic` on commit 9c3dc52, schematic core), against a budget of +2
and -3 %. The extracted core gave the same figures to 0.1 %. A scratch copy of
corelaw that also fits TS against the squared ramp and ln g against TS splits the
drift into three terms. The PTAT finger thresholds fall to 0.28 and 0.32 V at
ss_cold, so the mid setting runs 9 fingers at 17.8 Ut of overdrive against 5 at
20.1 Ut at tt. With the lift above n VK/2, the signal triode's drop then rises
against the replica's, and the OTA's offset falls from 4 to 2 % of VK. Together
they raise the drop ratio by 7.8 %, which costs 3.7 % of r. The pair's source
slope rises from 0.768 to 0.787 of 1/Ut and costs 1.2 %, while VK/Ut falls from
5.34 to 5.20 and gives back 1.3 %. With 5 fingers r would be 1.036 at ss_cold, so
the finger state accounts for about half of the drift.

Attempt 1, a smaller lift. XRLIFT cut from 126 to 100 um of rhigh (0.56 VK) gave r
of 1.077, 1.044 and 1.081 at tt, ss_cold and ff_hot (-3.1 % and +0.4 %). A smaller
lift flattens r over the finger states, but it raises r at every corner and moves
ff_hot up nearly twice as fast as ss_cold. By the trend of the two runs the
fraction alone reaches -3 % at ss_cold only near 95 um, with no margin and r at tt
2.5 % higher, which moves the tt calibration of sigma. Not kept.

Attempt 2, a lift with its own tempco. Since rppd's resistance against rhigh's
falls to 0.75 of its tt ratio at ss_cold (wcs, -40 C) and rises to 1.39 at ff_hot
(bcs, 85 C), a lift partly in rppd shrinks against VK at cold and grows at hot.
With 45 % of the lift in rppd (69.2 um of rhigh and 361.2 um of rppd), r was
1.055, 1.032 and 1.020 (-2.2 % and -3.4 %). ss_cold passed but ff_hot failed,
because ff_hot's lower overdrive makes r more sensitive to the lift and the bcs
sheet adds to the hot side.

Attempt 3, a third of the lift in rppd (85 um of rhigh and 261 um of rppd, same
408 kOhm at tt). r was 1.055, 1.028 and 1.028 (-2.6 % at both ss_cold and ff_hot),
which meets the budget with 0.4 % to spare on each side. The extracted core gave
1.055, 1.027 and 1.027. r at tt, -40 C and 85 C, at ss, 85 C and at ff, -40 C
stayed within -2.7 %. b is unchanged and the overdrive moves by 0.5 Ut at most.
The change moves the other settings at ff_hot down as well. The low setting's r
falls from 0.991 to 0.956 and sigma_high at ff_hot from 12.29 to 12.17 ns
(`signoff sim signoff/osage_pulse.toml sigma_range --corner ff_hot --schematic`).
sigma_mid on the schematic spans 8.75 to 8.92 ns at ss_cold (8.71 to 8.84 before)
and 7.27 to 7.40 ns at ff_hot (7.39 to 7.44 before), inside 6.8 to 9.2 ns
(`signoff sim signoff/osage_pulse.toml sigma_mid --corner X --schematic`). The
ratio of two resistor types now sets part of the lift, and their sheet corners
give about half of its change: rppd against rhigh is 0.86 times its tt ratio at
-40 C and 0.88 times at wcs (the kit's temperature coefficients and sheet
corners), and the locked corners pair wcs with cold and bcs with hot. A part whose
sheet corner runs against its temperature (ss, -40 C with bcs, say) keeps only the
temperature half, and r there would sit near the old -3.6 %, an estimate from those
ratios that was not run. Fixed at the locked corners.

**Operating point fails at ss_cold once the finger decisions are high.** gmin
and source stepping both fail when vref's comparators drive gcore's group gates
and VSET is above the low threshold; the same static state solves with the
decision inputs tied high, and nodesets, shunts on the decision nets and an RC
on them did not help. Workaround: where the DC solution fails, ngspice takes the
operating point from a 20 us transient from zero (optran, in every
configuration's [spice] init), which is the circuit's own start-up path. The
cause in the solver's stepping path is open.

With the sequencer in the deck this costs about 8 minutes of one core at ss_cold
(pulse_8ns, operating point alone, 1 ns record): dynamic gmin stepping 102 s, true
gmin stepping 44 s, source stepping 55 s, then the transient. Skipping gmin and
source stepping (optran 1 0 0) or source stepping alone (optran 1 1 0) makes the
transient operating point fail with "timestep too small", at tt as well; a
nodeset of SEGL and SEGH at VDDA takes the same path.

Further attempts on the macro at ss_cold, each run to the operating point alone:
the DC point solves with the comparators' threshold inputs held at their solved
values, with gcore's decision inputs tied high, low or at mid-rail, and with gcore
fed from an ideal tanh comparator of VSET against ISEGL of gain 3,000 or more; it
fails with the real comparator's output driving gcore, buffered or clamped to the
rails, and without the hysteresis switch. The solved state is the same either way
(ISEGL moves 2 uV with the decisions), so no DC loop is closed; the comparator's
internal nodes and gcore's loops fail to converge together. More DC iterations
(itl1=2000), spice3 gmin stepping, a gmin factor of 3 (solves some cases and
breaks others) and nodesets on the PTAT core did not give a robust DC solution. A
coarser transient for the fallback (25 ns steps against 10 ns) ended in "timestep
too small" on the whole-IP sequence bench at ss_cold, so the fallback keeps 10 ns
steps. What helped the run time is the solver: with KLU the whole-IP sequence
bench at ss_cold (160 ns, fallback included) ran in 4.4 minutes against 9.9 with
SPARSE, with the same figures. KLU for every deck (CI run 6, commit 09d3659) made
the transient operating point fail ("timestep too small") in pulse_12ns at tt,
sigma_range at tt and ss_cold and sigma_mid at tt, -40 C, and vbloop's AC
measures at ss_cold; so only pulse_8ns and the two sequence decks, which solved at
every corner with it, set KLU themselves. CI run 7 (commit 2b5f0c9) then took 29.8
minutes: pulse_12ns at ss_cold, on SPARSE, took 10 minutes for its fallback and 19
for its record. It takes KLU below 1.1 V (6.5 minutes in CI run 6) and stays on
SPARSE at 1.2 V, where KLU's transient operating point failed. pulse_8ns, on KLU at
every supply, then failed its transient operating point at tt, 1.2 V, -40 C, bcs
in the crossings (`make crossings` on commit 0d0599d), where SPARSE solves it.
SPARSE took no longer than KLU at tt and ff_hot (174 and 185 s in CI run 5 against
185 and 185 s in CI run 9), so pulse_8ns too takes KLU below 1.1 V only. A
retry on SPARSE inside the deck, when KLU's run left no points, did solve that
case, but signoff counts ngspice's error lines from the failed first try as a
failed run, so it was not kept.

Replacing every kit resistor (rhigh, rppd, rsil) by an ideal one of the same value
lets the macro's DC point at ss_cold solve at once, with no stepping; replacing
any one kind alone does not. The kit's r3_cmc resistors (their OSDI module logs
"V(i1,c) voltage is greater than specified by vmax" during the DC steps, and the
solver reports a singular matrix at the node between two rhigh segments of the
core's lift resistor) are part of what the DC steps trip on; not pursued further,
as the kit's models are not the project's. Open (op_fallback).

Two more attempts on the operating point alone of pulse_4ns at ss_cold (its deck
from a `signoff sim` run folder, `op` in place of `tran`, no optran line). A shunt
from every node to ground (`.options rshunt`) of 1 TOhm, 10 GOhm and 1 GOhm: gmin
and source stepping still fail. With ngspice's default transient fallback, rather
than the project's 10 ns steps over 20 us, the run with a shunt ended in 43 s
where the run without one failed with "timestep too small" at IBIAS after 153 s.
The KLU solver for the DC steps: they fail as with SPARSE, and the default
transient fallback fails too. Neither is adopted; the cause stays open.

**Signal follower under 45 degrees at rest.** The loops bench opened the signal
follower only at the tail point (2.25 sigma) and at the apex, at VSET 0.33 V, where
the pair still carries about 3.7 uA. Between pulses the pair is off and TS sits on
the rest clamp, and there the follower kept 28 to 52 degrees: 31.2, 37.5 and 41.9
at tt for VSET 0.28, 0.33 and 0.44 V, 35.9 to 43.7 at ss_cold and 28.0 to 51.1 at
ff_hot, with the ramp at rest or at the pulse's edge (VGR, 3 sigma), whichever is
lower (bench loops as it is now, on the extracted core of commit c5e6b0d). Cause,
from a double injection in the schematic macro at tt and VSET 0.28 V (26.8
degrees): with 10 pF holding TS, the margin is 50.3 degrees at both ends of VSET.
The triode node's impedance reaches the loop through the follower's 64/0.5 um gate
and costs 11 to 24 degrees, most at low VSET, where the triode rests nearer
saturation (about 6 kOhm against 2 kOhm at 0.44 V). Without the pair's conductance
the output pole falls to the follower's gm over the large XS node. The lead network
to VSS (7.8 kOhm, not the 3.9 kOhm its comment gave, and 0.15 pF) was worth 8
degrees.

Attempt 1, more follower current from the same standing source. 30 uA in the sink
gave 29.9 degrees and 40 uA 41.4 (same macro, tt, 0.28 V). The shunt then runs at
20 uA, and its VGS swing over the pulse raises b. Not kept.

Attempt 2, a shorter follower device with less gate on TS. 48/0.3 um gave 41.9 at
tt and 45.0 at ff_hot, but b at ff_hot rose from 0.046 to 0.054, over 0.05
(corelaw, schematic): b is the follower's VSG moving with its drain, and a shorter
channel moves it more. 40/0.25 um gave 46.7 at tt. Not kept.

Attempt 3, more capacitance on DS. 0.6 pF to VSS beside the lead network gave 39.3
at tt and 37.0 at ff_hot, and a slower loop that widened the core's 4 ns sigma by
5 % and cut its peak by 12 % at ff_hot (core bench, schematic). 0.6 pF inside the
lead network gave 31.6. Not kept.

Fix: the capacitor moved across the shunt, from DS to XS (Miller), 0.35 pF with a
2.6 kOhm rppd nulling resistor, in both followers. The output pole now follows the
shunt's gm, about three times the follower's, and the loop keeps its bandwidth.
In the schematic macro at ff_hot and 0.28 V the margin sweeps from 103 degrees at
the apex to 55.4 at the pulse's edge and 58.0 at rest, the edge being the least.
The loops bench now opens the follower at rest and at the edge in the whole
resting macro at three VSET. The core's own 4 ns Gaussian (signoff/gcore.toml,
extracted) went from 3.12, 2.84 and 4.15 % envelope error to 2.58, 2.68 and 2.89 %
at tt, ss_cold and ff_hot; sigma grew 3.5, 2.1 and 4.2 % and the core's peak fell
8.0, 6.7 and 8.4 %, as the loop's lag now stays nearly fixed over the pulse.

**First resting cases of the loops bench read 5 to 7 degrees low.** A copy of the
devices on TS, XS and DS beside the resting macro, its gates and bias lines
buffered, gave less margin than a double injection in the macro itself: holding
IBCORE at AC ground costs 3.9 degrees and NB 1.7 (schematic macro, ff_hot). With
the copy closed on itself through a 1 GH inductor, its operating point at ss_cold
came from the transient fallback, in which the inductor stays open, and the copy
settled with XS at the rail. Fix: each resting case splits the run's own core,
extracted or schematic, between DS and the shunt gates (meas/loops.py) and takes
the loop gain by double injection in two copies, each a closed loop at DC. Three
resting macros in one deck also moved the blocks' cases to a false DC state, so
each VSET gets an ngspice run of its own.

**Resting runs slow, and one failed, on SPARSE.** Where the finger decisions are
high, the resting macro's operating point falls back to the 20 us transient, and
with four copies of the core beside it that took 5 to 6 minutes a run at ss_cold
(the loops bench 20 CPU minutes in CI run 14, against 2.5 before). At tt, -40 C
the transient that follows the failed DC steps stopped with "timestep too small"
at IBIAS, at VSET 0.33 V on SPARSE and at 0.44 V on KLU. Fix: the resting runs skip
the DC steps, take the transient from zero at once, and use KLU. From zero the
transient solves both cases, and KLU took 145 s against 373 s at ss_cold, 0.33 V,
with the same margins to 0.001 degree. A supply ramp in the transient (2 us) gave a
different resting state and 7 degrees more margin, so it was not used.

**The loops bench read the signal follower's shunt, not its loop.** It split DS from
the 24 shunt gates and left the Miller branch (nulling resistor and capacitor) on
the DS side, so the loop from XS through the follower to DS and back through the
capacitor stayed closed, and the bench read the shunt's return ratio: 54.7 degrees
at ff_hot, VSET 0.28 V, over the pulse's edge, where the whole loop kept 43.7 with
the ramp held at VAPEX - 0.95 VSET (the bench below, extracted core of commit
c1f9af5). The blocks deck opened the tail and apex cases and the reference follower
the same way. Fix of the bench: meas/loops.py splits each follower's 8 drain fingers
from its drain node, a point that the whole loop passes, in copies of the run's own
core (benches/loops/copies.inc). The whole macro rests first at VSET 0.28 and 0.44 V
(rest.inc) and gives the copies their levels, and the sinks' current is the one that
the macro's bias gives IBCORE; the resting copies sit within 0.001 mV of the macro's
XS and XR. Each follower is taken at rest, with VTRI held at VAPEX - 1.05, - 1.0, -
0.95 and - 0.9 VSET, in the tail (- 0.75 VSET) and at the apex. The copies run
without the macro, and the bench took 2.3 minutes at ff_hot against 3.7 before (each
run alone on this machine). The blocks deck's cores held in the tail and at the apex
had shared one 10 uA IBCORE sink, so each ran at half its bias; only the tail core
is left, for the rest clamp's case, at its full bias. On SPARSE the blocks deck's DC
steps then failed at ss, 1.08 V, -40 C (crossings), and its transient fallback
leaves open the inductors that close its loops at DC (the clamp then read 3 pA and
no loop crossed unity); on KLU dynamic gmin stepping solves it.

Cause: the Miller branch's left-half-plane zero, 1/(2 pi Cc (Rz - 1/gm)) with the
shunt's gm of 1.08 mS (schematic, ff_hot), sat near 270 MHz, over four times the
loop's 60 MHz crossover, and gave little lead against the lag that the triode node's
impedance adds through the follower's gate as the ramp nears the pulse's edge. The
fault shows at ff_hot and low VSET only.

Attempts, least margin over the seven states at ff_hot and VSET 0.28 V (loops,
schematic core; the extracted core reads about 2 degrees lower), from 45.7:
- Rz 3.8 kOhm (rppd 0.5/7.2 um): 49.8.
- Rz 5.0 kOhm (9.6 um): 52.7.
- Rz 6.2 kOhm (12 um): 54.2; 7.5 kOhm (14.4 um) gave 54.5, so the lead has
  saturated by 6.2 kOhm.
- Cc 0.52 pF (18.6 um square) with the 2.6 kOhm resistor: 59.4 degrees and a
  lower envelope error, but it slows the follower: the core's own 4 ns peak fell
  6.5 to 7.7 % and its sigma widened 1.0 to 1.8 % (core bench, schematic, tt,
  ss_cold and ff_hot), against 4.3 to 4.7 % and -0.7 to -1.2 % for the 6.2 kOhm
  resistor. Not kept: it costs more peak, and a wider sigma moves
  sigma_mid_seeds further from its row.

Fix: the nulling resistor from 2.6 to 6.2 kOhm (rppd 0.5/12 um) in both followers
and in the layout; its zero sits near 85 MHz. With the extracted core the signal
follower's least margin is 52.0 degrees at ff_hot (0.28 V, VAPEX - 0.95 VSET), 61.4
at ss_cold and 62.2 at tt (CI run 17), and the reference follower keeps 75.7 or
more. The margin at ss_cold fell from 68.9 to 61.4 (cause not probed). The core's
own 4 ns Gaussian (gcore bench, extracted) gives 2.60, 2.67 and 2.98 % envelope
error at tt, ss_cold and ff_hot (2.58, 2.69 and 2.91 before), a peak of 84.9, 58.6
and 99.0 mV (88.8, 61.4 and 103.1) and sigma 4.06, 4.35 and 3.79 ns (4.11, 4.39 and
3.85). The core's peak at ss_cold is now under the 60 mV floor of its budget; the
output's peak rows keep their margin (pulse_4ns 125.9 mV at ff_hot). In CI run 16
the listed misses moved by less than a tenth: the worst LO feedthrough seed from
27.1 to 26.7 dB, as the leak stayed within 10 nV and the 4 ns peak fell about 4 %
(samples 1 to 6 against commit c1f9af5), and the worst sigma_mid_seeds seed from
9.264 to 9.256 ns.

## Carrier path and bias

**The output peak collapses at ff, 1.08 V, 85 C with wcs.** 47 mV at the 4 ns
setting against 168 at tt, with the core's own swing at 129 mV. Read at the pulse's
peak in a scratch copy of pulse_4ns on the crossings configuration: the driver's
gain falls from 0.75 to 0.27 and the Gilbert cell's from 1.70 to 1.06. Cause: the
Gilbert (1.34 kOhm) and driver (140 ohm) loads are rsil, whose resistance rises 3100
ppm/K and whose wcs sheet is 14 % high, so the drops on the loads grow 35 % at 85 C;
at 1.08 V the driver pair is 0.25 V out of saturation and the quad 0.13 to 0.15 V.
Four attempts, the first three in scratch copies: (1) both loads rppd (1.34 kOhm and
120 ohm): 131 mV at the crossing and 113 mV at ss, 1.08 V, -40 C, bcs, but power at
tt 6.491 mW; (2) the driver load kept at 140 ohm rppd: 112 mV at the crossing, the
driver still 0.18 V out of saturation; (3) as (1) with 94 driver tail fingers
against 95: 131 and 134 mV at the crossing (4 and 8 ns), 113 mV at ss, 1.08 V, -40
C, bcs, power 6.458 mW at tt, but rppd's smaller capacitance lifts the tt peak to
180 mV and ff_hot's to 171, above the 120 to 170 mV the peak is held to. The fourth
attempt followed the move of the core's load to rppd (commit 12efd21), which made
the core's swing at the crossing smaller, 109 mV against 129 (read in a scratch copy
of pulse_4ns). On that commit pulse_4ns gave 39.5 mV at the crossing and 119.0 mV at
ss, 1.08 V, -40 C, bcs with no carrier change (`signoff sim
crossings/crossings.toml`, schematics). With (3) it gave 113.5 mV at the crossing,
and 175.8 mV at tt with the extracted core (`signoff sim signoff/osage_pulse.toml`).
(4) is (3) with the driver loads cut to 90 ohm. The 100 ohm load sets most of the
driver's gain, so the tt peak falls only 6 %, while the output level rises 0.12 V
and the driver pair stays linear at the crossing (gain 0.65 there against 0.67 at
tt, read at the peak in scratch copies of pulse_4ns). With (4), `signoff sim
signoff/osage_pulse.toml` (extracted core) gives peaks of 165.2, 161.1 and 141.6 mV
at tt, ss_cold and ff_hot for pulse_4ns, 164.3, 159.2 and 142.5 mV for pulse_8ns and
163.7, 157.9 and 142.7 mV for pulse_12ns, envelope errors of 2.2 to 3.6 %, 6.478 mW
at tt, and LO feedthrough of 27.4 dB in the worst of 20 seeds (feedthrough at tt, as
before). `signoff sim crossings/crossings.toml` (schematics) gives 118.9 and 121.4
mV at the crossing (4 and 8 ns), 132.0 and 126.5 mV at ss, 1.08 V, -40 C, bcs, and
167.8 mV at tt. Adopted. The loads carry at most 0.25 mA/um in the driver and 0.1
mA/um in the Gilbert cell, against the 1.2 mA/um that the kit's process
specification allows rppd. The Gilbert cell now sets the crossing's peak. Its gain
there is 1.6 against 2.4 at tt, as the quad keeps only 0.08 V across it at the top
of the swing.

**The output peak rose to 197 mV at tt, -40 C, bcs.** With the core's, the Gilbert
cell's and the driver's loads in rppd, `make crossings` on commit 0d0599d gave
196.6 and 190.5 mV at 4 and 8 ns there (schematics), above the 120 to 170 mV the
peak is held to, against 144.7 and 139.6 mV with rsil loads (commit 06748e9). The likely cause is
that the gm-set gains of the Gilbert cell and the driver follow mobility
once the loads no longer rise with temperature; it was not probed. Not fixed: no
attempt yet (signoff/pending, crossings). A bias that tracks the loads' resistor
type is the candidate.

**Stacked Gilbert cell does not fit 1.08 V.** y would have to sit near 0.7 V while
the s2d output, driven from VG near VDDA, sits near VDDA - 0.13 V. Fix: a folded
Gilbert cell (NMOS lower pair, PMOS fold sources, PMOS quad, loads to VSS).

**Chain output only 30 to 56 mV at first.** The quad is soft-switched by the
200 mV LO and the mixer output node was slow with 600 Ohm loads. Fix: more mixer
current, 1 kOhm loads, 60 Ohm lower-pair degeneration and less driver
degeneration. The gains are now partly gm-set, so the peak spreads 110 to 178 mV
over corners (open, DR-8).

**Mirror outputs 20 to 30 % off.** Finger widths differed between diode and copies,
and short copies sat at low V_DS. Fix: equal 2 um fingers, driver ratio 95x.

**Tail currents overshooting 40 % and settling over 30 ns.** Gate-charge kick into
high-impedance mirror gates, a slow LO bias and a 10 ns coupling constant at the
driver gate. Fix: 50 uA references, short tails, 2.5 kOhm LO feeds with 10 pF on
the LO bias, 3 ns driver coupling. The fold and s2d tails still take about 20 ns
(open).

**s2d input load 45 fF.** A 10 um^2 pair. Fix: a 6 um^2 pair (30 fF), at the cost
of more offset and feedthrough.

**PMOS-input s2d after NMOS followers does not fit at ss_cold, 1.08 V.** The
followers sit at 0.64 to 0.67 V and a PMOS pair needs 0.45 V more, above VDDA.
Fix: an NMOS pair with one degenerated tail behind the NMOS followers.

**Split tails in the s2d moved offset.** The sinks' mismatch added 0.5 to 0.7 mV.
Fix: one tail, a resistor in each leg.

**Followers at 10 uA were slew-limited on the falling edge.** Envelope error rose
from 5.07 to 5.82 % at tt. Fix: 60 uA followers of the same area.

**More standing current in a small quad made the leak worse.** With 1.0 mA fold
sources and a 10 um^2 lower pair the peak fell to 99 to 128 mV and the term after
the swap did not improve. Fix: a 40 um^2 lower pair with 79 ohm rsil degeneration
and 0.3 mA per quad pair.

**The tail window cut the pulse's trailing edge.** TAILEN fell with RAMP at
+2.2 sigma at tt and +1.75 sigma at ff_hot, because the pulse lags RAMP through
the core and the s2d; it added about 2 % envelope error at ff_hot. Fix: the bias
block holds RAMP's falling edge about 6 ns before the tails turn off.

**Quad starved at the pulse peak.** Each quad pair stood at 0.2 mA, less than the
peak signal current, so the peak compressed 8 % at ff_hot. Fix: a 1.2 mA tail.

**Slow pole at the mixer input.** A 160/0.5 um lower pair on 2.4 kOhm s2d loads
put a 1 ns pole at YP and 11 % envelope error at ff_hot. Fix: 1.2 kOhm s2d loads
at twice the current, and a 40 um^2 lower pair.

**A longer quad lost gain.** At L = 0.2 to 0.25 um the conversion gain fell 16 to
19 %, because MP is capacitance-bound at 915 MHz. Fix: L stays 0.13 um.

**Operating point failed at ss_cold with a lighter driver degeneration.** At 5 or
7 ohm every method stopped with 'timestep too small'. Fix: the degeneration stays
at 10 ohm.

## Triangle generator

**Steered at the cascode drains, the slopes differed by corner.** The drain
nodes followed the ramp only in their own direction, so up against down came out
+4.8 % at ss_cold. Fix: steering at the cascode sources, every ramp cascode
drain on the ramp node in both directions.

**Transmission-gate steering switches had a dead zone at 1.08 V.** Both halves
are weak mid-swing, which dipped the slope. Reverted to single devices.

**Cascode gate lines kicked by the drain swing.** Through Cgd, IBTRI moved 7 mV
and g2 9 mV a ramp, so the slope depended on the code. Fix: 5 pF on each line.

**Idle cascode sources drifted.** They had to be recharged at every turn, and
the apex overshot 18 to 28 mV. Fix: L = 0.5 um cascodes and a larger lead
resistor.

**A fixed 0.3 pF stand-in for the squarer load hid the apex overshoot.** The
squarer's gate capacitance falls as it turns off near the apex. Fix: the trigen
bench loads VTRI with the real squarer units.

**The up current sagged at ff_hot.** It flowed through the lead resistor and lost
I Rc of headroom at the top (79 mV at code 0), so up and down differed 1.6 %.
Fix: 8/9 of each cascode drives VTRI directly and the ninth builds the lead for
the comparators.

**The sink mirror drain moved the wrong way over corners.** A current into a
resistor and a diode put it at 0.23 V at ss_cold and 0.12 V at ff_hot, and the
down sink's compliance was 0.26 to 0.31 V at ss_cold. Fix: the diode under vc2
removed; the drain sits at 0.19 V at ss_cold and the compliance is 0.19 V.

**The down sink was out of compliance at rest at the top VSET.** The sink mirror
drains sat at 0.19 V at ss_cold, so the sink held its current only down to 0.19 V,
while VREST falls to 0.158 V at VSET 0.44 V. At rest the cascode boost drove g2 to
its top, the 5 pF on g2 could not recover within a ramp, and at ss_cold and VSET
0.44 V the down ramp ran 4 to 6 % fast and undershot VREST by up to 53 mV. The rows
missed it because the trigen bench runs at VSET 0.28 V only. Fix: vc2's resistor
from 270 to 230 kOhm, which puts the drains at 0.12 V (6 Ut) at ss_cold. The
compliance is 0.124 V at ss_cold, 0.171 V at tt and 0.157 V at ff_hot, and at VSET
0.44 V up and down agree within about 1 %. A 440 um resistor (about 225 kOhm) gained
only 7 mV more and brings the drains nearer the mirror's saturation edge.

**A lone narrow lead finger starved the down lead.** VTRI fell 48 mV below VREST
at the end of a ramp. Fix: every sink cascode built from 1 um fingers and a
wider rest comparator input; the undershoot is 15 mV at tt.


## Layout

**The extracted core is wider and less Gaussian than its schematic.** With the
core drawn, core_envelope_error at the 4 ns setting was 4.9 % at tt, 4.6 % at
ss_cold and 6.5 % at ff_hot, and its sigma 12 % wider than the schematic's. The
DC operating points agreed within 1 mV; the split load and lift resistors, the
junction areas and the model's pre_layout setting changed nothing; with the wiring
capacitance removed the extracted core still gave 4.18 against 3.92 ns. Cause,
found by putting one device group of the extracted netlist at a time into the
schematic core (no wiring capacitance): the PMOS bias bank alone gave 4.17 ns and
4.05 %. The schematic drew each 96 um unit as 2 fingers of 48 um, the layout as 6
of 16 um, and the kit's PSP models hold for W = 0.15 to 10 um a finger: outside it
sg13_lv_pmos at 10 uA per 96 um (l = 1 um) needs VSG 0.60 V at 96 um a finger, 0.54 V
at 48 um and 0.36 V at 1 to 16 um (0.35 to 0.36 V over 1 to 16 um). The clamp's sense
bias, a 1/16 um PMOS on the bank's gate line, so took 0.12 uA in the schematic and
0.01 uA in the layout. Fix: every MOS finger in every block is at most 10 um wide and
10 um long, the same in schematic and layout (bank units 10 fingers of 9.6 um, the
followers 8 of 8 um, their sinks 16 of 8 um; the sense bias 1/1 um, 0.13 uA); ptat's
40 um pull-up is four 10 um devices in series. The extracted core then gives 3.1 %
(tt), 2.9 % (ss_cold) and 4.0 % (ff_hot), signoff run signoff/gcore.toml.

**The triode array was mirrored, not common-centroid.** layout/gcore.py drew the
18 triode fingers in one row, mirrored about the centre with signal and replica
swapped, so each group's signal and replica fingers were mirror images. The
script's new centroid check measured the signal fingers' centroid against the
replica's, across the row: -4.78 um for the base group (2.0 finger pitches, the
middle tie included), 14.28 um for the low group and -19.04 um for the high group;
the squarer and the pair were at 0. A gradient along the row moved the signal
triode's resistance against the replica's, and sigma with it, in every finger
state. Cause: a one-row mirror can only cancel a gradient if each group is
symmetric by itself, and 5 fingers a side cannot be, so the row swapped sides
instead. In one row with a tie in the middle no assignment works either: each
group needs as many signal as replica fingers on each side of the tie, which asks
for an even count on each side, and each side holds 9. Fix: two rows centred
one above the other, each holding as many signal as replica fingers of every
group (base 3 and 3 over 2 and 2, low and high 1 and 1 in each), a dummy at the
centre of the longer row and the positions chosen so that each group's offsets
sum to zero. The rows are short enough that their end ties reach every finger.
The check now reads 0 for every group and stops `make layout` where one is not.
The core's own row barely moved (core_envelope_error 2.58, 2.69 and 2.91 % at tt,
ss_cold and ff_hot against 2.58, 2.68 and 2.89 %), and the core's area grew from
42,088 to 45,226 um^2 (`signoff run signoff/gcore.toml`).

**The follower sinks lay too far from a substrate tie.** The sink row and the
switch row had ties only at their ends and beside the smaller devices, so the
middle of each 16-finger follower sink (70 um long) lay up to 37.1 um from a tie
against LU.b's 20 um, and so did most of the bias diode's second unit. The kit's
deck passed the layout, because its LU.b flags only an N+ shape that no grown tie
reaches at all. Fix: each sink is four units of the bias diode's size (32/4 um, 4
fingers) with a tie between units, and meas/latchup.py measures every part of the
N+ area (`make latchup`, in `make test`): 16.54 um at worst on the drawn layout, in
the middle of the exponential pair (commit 42fe2c5). The core grew from 45,226 to
48,009 um^2, since the switch row that holds the reference sink is the widest, and
core_envelope_error stayed within 0.001 % (2.600, 2.667 and 2.979 % at tt, ss_cold and ff_hot; extracted core,
`signoff run signoff/gcore.toml` on commit 42fe2c5).

**The layout script's errors passed as success.** `raise SystemExit("...")` in
KLayout's Python exits 0 and loses the message, so a missing port wire or PCell
would have written no GDS and still let `make layout` go on. Fix: errors go to
stderr and the script exits 1.

## Whole path

**Whole-path transient too slow for CI.** A 400 ns record with a 20 ps step took
15 minutes at tt: about 1,500 PSP devices, three quarters of them in the
sequencer's cells, at about 11 ms an iteration. KLU and a looser reltol changed
little. Fix: the maximum step is 50 ps (22 points a carrier cycle), records end
shortly after the last pulse, and the sequencer's state is binary-coded
(21 flip-flops). A pulse bench still takes about 8 minutes on one core.

**First ramp after a range change runs fast.** In pulse_8ns at tt (schematic) the
first pulse, the first one after reset, ramps at 20.9 mV/ns where the second
ramps at 16.8 mV/ns (code 2, 15.75 nominal), so its sigma is 6.5 ns against
8.0 ns. The sequencer registers RANGE one clock before TRIG, and switching
trigen's current segments upsets its bias lines for about 100 ns, as the block
bench had shown (8 mV on VTRI and VREST). Open: trigen's segment switching must
settle within a clock, or the range must be applied earlier than the trigger.

**Ringing on the signal triode node after a pulse.** In the same run the signal
triode node (gcore TS, about 0.19 V at rest) rings at about 250 MHz with a few mV
after the first pulse and keeps ringing until the next. At rest the exponential
pair is far off, so the output does not show it, but the follower loop that holds
the pair's source is close to oscillation there. Open.

**Ramp ends before 3.2 sigma.** VREST = VAPEX - 16/15 VSET puts rest at 3.2 sigma
only where sigma = VSET/(3 s). With the law running 1.2 times wider, the ramp
stops at about 2.6 sigma, where the Gaussian is still at 3 to 4 % of its peak;
the clipped tails add to the envelope error. Open: the rest ratio follows once the
sigma law is mended.

**Operating point fails for sigma_mid at ss_cold, -40 C.** The one-pulse deck's
DC solution stops with 'timestep too small' after gmin and source stepping, where
the pulse-pair deck at the same corner solves. Open: the difference is the range
pins driven without the 50 ohm source, and the start-up path needs a look.

**sigma_range runs past signoff's 30 minute limit at ss_cold.** Eight whole-path
runs take about 35 to 45 minutes at that corner. Open: the overlap between codes
wants the core alone, which needs a bench form that signoff can run as one deck.

**LO feedthrough 15 to 43 dB over 20 seeds.** The leak is mostly in one POL state
for each seed, so it is the offset ahead of the swap, in the 6 um^2 s2d input
pair and the mixer's lower pair, that sets it. Open: larger input devices need a
lower-capacitance way to keep the core's output pole.

**pulse_8ns at ss_cold: the second pulse ran off the record.** With the extracted
core the second pulse at ss_cold sits at 180 ns with sigma 8.7 ns, and the record
ended at 205 ns, so its +-3 sigma window was cut and the rows fires, peak_8ns and
envelope_error_8ns had no value there (CI run 3). Fix: the record runs to 215 ns.

**Mean power 6.62 mW at tt against 6.5 mW.** pulse_12ns at tt (CI run 3; the cut
before, commit 5e2d7cb, gives 6.63 mW). The supply averages 1.98 mW idle and
12.9 mW for the 84 ns in which TAILEN is high. An operating point at tt with each
block fed through its own ammeter gives 1.59 mA idle: s2d 0.54 mA, gcore 0.41 mA,
bias with the RF reference sources 0.32 mA, gilbert 0.12 mA, trigen 0.10 mA, vref
0.05 mA, vbota, driver and ptat 0.07 mA together. Cutting 0.13 mW needs either
an idle s2d (its 0.53 mA keeps YP and YN settled) or a shorter TAILEN hold (6 ns;
each ns is worth 0.055 mW, and cutting the trailing tail cost up to 2 % of
envelope error at ff_hot). Fix: the hold is about 3 ns (its capacitor 5.7 um
square against 8). Run on CI run 4's folders: at 4 ns of hold pulse_12ns gives
6.52 mW at tt, at 3 ns 6.48 mW, with the envelope error of pulse_12ns at tt
(2.48 %), of pulse_4ns at ff_hot (3.71 to 3.75 %) and at ss_cold (2.66 to
2.67 %) unchanged within 0.05 %.

**The finger decision chatters.** fingerswitch: VSET stepped 25 mV past the low
threshold makes SEGL toggle 5 to 9 times over 64 to 153 ns before it settles (tt,
ss_cold, ff_hot). Found with the bench rewritten on the core alone, triggered from
SEGL's last rise; the first version drove VSET from the ISEGL node itself, which
moves with the comparator's state, and stepped VSET to 0.51 V. Cause: the
hysteresis switch's gate overlap couples SEGL's edge into ISEGL, a 1.3 Mohm node
with tens of fF on it, and the kick (estimated near 30 mV from those values) outran
the 25 mV overdrive and the 3 % hysteresis. Fix: 0.5 pF MIM on ISEGL and on ISEGH. SEGL now rises once
at tt, ss_cold and ff_hot. What is left is the VB loop's own settling after the
step: sigma is 7 to 11 % off 20 ns after the switch and back within 3 % by 200 ns
(ss_cold), 1 us (tt) and 2.5 us (ff_hot), which the README states as the settling time.

**The VB loop could not settle the finger step within 200 ns.** Three attempts on
vbota, each run with fingerswitch and vbloop (scratch copies, not kept). A tail of
12.5 against 5 uA: 200 ns errors 4.2 % at tt and 5.2 % at ff_hot, the margin down
to 70 to 73 degrees, and the settled VB moved 8 to 20 mV by the OTA's offset. A
pull-down boost that compares the OTA's two output currents (four times, on top of
the larger tail): 4.2 % at tt, 4.5 % at ff_hot and 6.1 % at ss_cold (1.6 % before),
25 uA more standing current. The same with 1 pF from VBL to VB (tried in the core
bench only): 2.1 % at tt, 3.6 % at ff_hot, -3.3 % at ss_cold, 12.2 % at 20 ns at
ss_cold. Cause, from the waveforms: the new replica gates charge from VBL through
the 340 kOhm lift resistor, so VBL dips 190 to 310 mV for 50 to 100 ns, VREP jumps
(500 mV at ss_cold) and the loop first drives VB the wrong way; VGR follows the
VSET step with 65 to 100 ns, which is most of the 20 ns error; and the net VB move
is -34 mV at tt, -110 at ff_hot and about 0 at ss_cold, where the VSET step and
the finger step cancel, so no fixed feedforward charge fits all three. Open: a
bypass on VBL (in gcore or a VBL port on vbota), a faster rest amplifier in vref,
then a boost both ways.

**The rest clamp's loop gain came out as noise at ss_cold.** The loops bench opened
the clamp at its gate with a 1 GH inductor on CLG, a node of about 11 Mohm on
0.1 uA; in the full deck the default solver lost its precision there (gain jumping
between 7 and 50 dB, phase climbing several turns) from a correct operating point.
Fix: the gate is held through a buffer of CLG and 1 Mohm instead of the inductor;
the clamp shows 95.5 degrees at ss_cold, and tests/test_loops_copy.py keeps the
inductor out.

**Benches that named the core's devices broke on the extracted core.** With gcore
extracted in the models configuration, corelaw's saturation and clamp probes
(@n.xmid0.xg.xmpr1...) came back empty at ss_cold and ff_hot, and loops failed on
"unknown subckt gfollow", as the extracted netlist is flat and renumbered. Fix:
corelaw reads node voltages only and the device probes moved to coreprobe, run on
the schematic core (crossings/crossings.toml); loops writes the follower out at
the schematic's sizes, held equal by tests/test_loops_copy.py.

## Model

**The model ran 5 to 12 % narrow at 4 ns.** The first model bench (commit
62aa47d, `signoff sim signoff/osage_pulse.toml model`, extracted core) gave
sigma_err_pct 6.8 % at tt, 4.9 % at ss_cold and 12.4 % at ff_hot, the model
always narrower than the path and worst at the 4 ns setting. Taking the path's
own waveforms apart (the core's VGREF - VG, the ramp and the output, ff_hot at
4 ns) split the 12.4 % three ways. The ramp turns round at its apex over about
0.4 ns instead of at once, so VTRI dwells near the apex (3.5 % at ff_hot, 1.8 %
at tt). The core's output widens like a pole of 1.1 to 1.3 ns at ff_hot (6.5 %
at 4 ns, 1.2 % at 8 ns). The chain adds about 4 % of which the static gain curve
explains only half. Fix: the ramp run gives the turn from the gap between the
edges' meeting point and the top, a transient of the core alone on a sharp
triangle at the code-0 slope gives the core's pole against its DC law, and a
4 ns Gaussian on VG in the carrier run gives the chain's pole against its static
gain. Each pole is found by bisection with the same filter and fit the model
uses. With the gain fitted on the drive moved by the chain's delay, the model
ran 0.9 to 2.5 % wide (commit 93d57e7: 1.70 % at tt, 1.86 % at ss_cold, 2.52 %
at ff_hot), but its peak was 6 to 17 % low. The core's response to the sharp apex
peaks 3.8 % above its DC law (92.8 against 89.4 mV, core run at tt) where a pole
alone takes the peak down, and the bias block feeds the core 2.5 % more than the
law runs' ideal 10 uA (91.6 against 89.4 mV, a scratch deck at tt). Fix: each
pole carries the gain that restores the peak its run measures. The model now
runs 1.3 to 3.1 % wide and its peak 0 to 7 % low, the most at 4 ns (commit
b8747cf, runs in the README). The residual, always wide, was not traced further.

**The model's parameter reader took "0.01.82" as 0.01.** `%s = %f` stops at the
first character that is not part of a number and ignores the rest of the line,
and lines shorter than three characters were skipped. Fix: a third field after
the number is an error, and only blank lines and comments are skipped
(tests/test_model.py).

**DONE comes before the down edge's line reaches rest.** The first ramp reader
required DONE after the down edge's extrapolation met VREST; at tt DONE rises
0.71 ns earlier, as trigen's comparator fires on the edge's rounded foot. Fix:
done_delay_ns is signed.

## Sequencer

**A violated path read as zero slack.** OpenSTA prints a slack that rounds to
zero as "-0.00 slack (VIOLATED)"; read as a number it is 0, which the row
seq_setup or seq_hold would pass. Fix: meas/flow.py keeps such a slack
negative, at half the last digit (tests/test_flow_report.py).

**Icarus traps in the model and its benches.** Icarus 13 stops at run time on a
`case` over strings, and `%d` in `$sscanf` reads through underscores. The
model's reader compares names with `if` against `$sformatf` names, and the
benches read plusargs one number each.
