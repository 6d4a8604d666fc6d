# Review table

Each finding of the plan's first design review, and the bench, row or test that
answers it. Figures are from the schematic (nothing is drawn yet), made by
`signoff run signoff/osage_pulse.toml` in CI; the corner is named with each.
The second review's cases are in doc/design_review.rst.

| finding | answered by | what it shows now |
|---|---|---|
| DR-1 pair current moves the triode drop (b <= 0.05) | gcore structure; no committed bench prints b yet | The pair's sources sit on flipped-voltage followers, so its current flows through the followers' shunt devices and not through the signal triode. From the followers' measured output resistance (45 to 90 Ohm at tt, block bench) b is about 0.07 to 0.15, above 0.05. Open. |
| DR-2 triode overdrive window | sigma_range (vb_margin_mv); SEG finger groups in gcore | VB stays 449 mV below VDDA - 0.12 V at tt and 674 mV at ff_hot over all codes and both VSET ends (sigma_range); ss_cold gives no figure because the bench runs past signoff's 30 minute limit. Vov/Ut is not printed by a committed bench yet: the gcore block bench put it at 8.2 to 30.8 Ut over corners, VSET ends and SEG states, using the kit's budget threshold. Open. |
| DR-3 window against ramp length, held strobe, reset mid-pulse | rest at VREST (vref), RAMP and DONE (trigen), row sequence | Rest is at VREST = VAPEX - 16/15 VSET, DONE closes the window through a two-flop synchroniser, and RST_N forces trigen to rest. Row sequence: back-to-back strobes, a held strobe whose DATA and RANGE change right after it, and a reset mid-ramp give pulse_errors 0 at tt, ss_cold and ff_hot (the present post script on the CI run's waveforms). Because the sigma law runs 1.2 times wide, the ramp now stops near 2.6 sigma instead of 3.2 (doc/failures.md). |
| DR-4 apex comparator delay | pulse benches (apex_mv); apex lead resistor in trigen | With the apex lead resistor, apex_mv is 1.8 mV at tt, 4.5 mV at ss_cold and -0.4 mV at ff_hot at 8 ns, and 5.4, 7.8 and 4.2 mV at 4 ns, against about 5 mV (0.05 s sigma at 4 ns). Open at 4 ns. |
| DR-5 signal triode kicks VB | pulse benches (vb_kick_mv); 20 pF MIM on VB | vb_kick_mv is 0.43, 0.82 and 0.52 mV at tt (4, 8, 12 ns), 0.28 to 0.37 mV at ss_cold and up to 2.27 mV at ff_hot (8 ns), against 1 mV. Open at ff_hot. |
| DR-6 feedthrough pedestal, both POL states, 20 seeds | feedthrough (ft_db, leak per POL state, sigma and error per polarity), 20 seeds at tt | Both POL states are held and checked (the bench fails if POL is wrong in a window). ft_db, worst POL state, ranges 15.4 to 42.7 dB over the 20 seeds; the leak is mostly in one POL state per seed, so the reversing part of the offset dominates. sigma and envelope error per polarity are printed for each seed. Open: the s2d input pair is 6 um^2 to keep its load at 30 fF. |
| DR-7 sigma from the output, not the core | sigma_range and sigma_mid fit the output envelope | sigma_min_ns and sigma_max_ns come from OUTP - OUTN through the whole path; the core's own sigma is printed beside them for the overlap between codes. |
| DR-8 amplitude spread and rsil's tempco | peak rows at every corner | Peak at the output is 116.9 to 118.1 mV at ss_cold, 156.6 to 158.7 mV at tt and 158.2 to 165.9 mV at ff_hot. The >= 100 mV rows hold at every corner, but the plan's 120 to 170 mV window is missed at ss_cold, and the mixer's gain is partly gm-set. The crossings (ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, bcs passives at -40 C against wcs at 85 C) were not run. Open. |
| DR-9 sigma budget adds linearly | sigma_mid at -40, 27 and 85 C at each corner | sigma at the mid setting is 6.26 to 6.34 ns at tt, 6.99 to 7.05 ns at ss_cold and 5.52 to 5.66 ns at ff_hot, against 6.8 to 9.2: the first ramp after a range change runs fast, and the sigma law runs 1.2 times wide, so the mid VSET (0.311 V) was set on the second pulse of pulse_8ns. The 20-seed stretch row is left out of CI for its run time. Open. |
| DR-10 power with a linear driver | pulse_12ns (power_mw, power_vdda_mw, power_vddd_mw); TAILEN = EN and (RAMP or HOLDQ) | power_mw is 3.55 mW at tt (3.50 from VDDA, 0.05 from VDDD), 3.28 at ss_cold and 3.79 at ff_hot, with the carrier tails on only while the ramp runs. |
