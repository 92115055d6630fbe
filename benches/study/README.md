# benches/study

Once-off study decks. They are not run by `signoff`, and each answers a question of the design review. Run one from a folder that holds the kit's `.spiceinit`, with `PDK=ihp-sg13g2` set; a deck that includes `build/wur.spice` runs from the project's root after `make wur`:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b mos_cap_2g4.sp
```

| Deck | Question | Result |
|---|---|---|
| `mos_cap_2g4.sp` | Does a single MOS capacitor model show the channel resistance of a long MOS filter capacitor at 2.4 GHz? | No. A 10 um by 53 um sg13_lv_nmos at 1.2 V on its gate shows 9.9 ohm as one device, 59.3 ohm cut into ten segments and 62.8 ohm cut into twenty (run with ngspice-45, typical corner). By hand, the channel as an RC line that is fed along its length, with source and drain at AC ground, gives 186 ohm from R = 14.0 kohm (the drain-source conductance at Vds = 0) and C = 6.71 pF (the one-device impedance), three times the twenty-segment figure. The line leaves out the channel's depletion capacitance to bulk, which the segmented deck holds. `test_channel_resistance_by_hand` in `tests/test_carrier.py` runs the deck and the one device and keeps this disagreement as an expected failure. Cf of wur is MIM alone, which `test_cf_is_mim_alone` checks on `build/wur.spice`. |
| `wur_ref_ramp.sp` | Does the reference of wur start at DC while the supply rises over 100 ms, at slow_cold, and does its start-up injector carry current on the way? | Yes, and no. The drain current of the reference's diode xm1 is 0.0008 nA at 10 ms (0.108 V), 0.030 nA at 20 ms, 1.15 nA at 30 ms, 7.85 nA at 40 ms, 10.8 nA at 60 ms and 12.7 nA at 100 ms; the injector xms never carries more than 0.00015 nA, because the reference starts from its own loop gain while the supply is still below the injector's threshold. The block draws 149.9 nA at the end (run with ngspice-45 on the schematic of the start-up issue). |
| margin run of `wur_pattern.sp`, step variants (no deck kept) | How should the pattern bench set its step while the carrier is on? | Evenly, by the XSPICE clock at 16 steps a period. The margin run's deck that `benches/wur_pattern.py` wrote at slow_hot was run again with only its step control changed (ngspice-45, at the carrier issue, decks not kept). margin_mv was 0.854 mV with a fixed 25 ns step and 0.901 mV with 50 ns, 0.941 mV, 0.885 mV and 0.879 mV with the clock at 12.5, 16 and 20 steps a period, and 0.384 mV with breakpoints a third of a period apart (0.617 mV with gear order 2, 0.522 mV with trapezoidal integration). With those breakpoints the period average of v(bd) - v(br) jumped by up to 0.5 mV along the ramp, while on fixed steps it followed the ramp within 0.02 mV. |
