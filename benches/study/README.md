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
| `wur_rf_reference.sp`, run by `wur_rf_reference.py` | Does a 2.4 GHz transient of wur at -25 dBm agree with the carrier bench's prediction within 0.2 mV at the typical corner, and does reltol = 1e-6 move it by less than 0.1 mV against 1e-5? | The tolerances agree, the prediction misses, and the run is not settled. The deck's own .ac gives amplitude_rf_mv = 30.9804 and shift_rf_mv = 8.5572, the carrier bench's figures, and the carrier on v(bd) - v(e) in the transient is 30.963 mV to 30.966 mV. The figure is VT ln of the driven over the replica collector current, each averaged over 0.5 us windows of whole periods, less its value at .op. It is 7.665 mV from 0.5 us to 1 us and between 7.70 mV and 7.74 mV from 1 us to 7.5 us. In the last window (7.0 us to 7.5 us) it is 7.7315 mV at reltol = 1e-5 and 7.7277 mV at 1e-6, so the tighter tolerance moves it by 0.004 mV, and it lies 0.83 mV under the prediction. There it still rises by 0.03 mV/us, v(bd) - v(br) has levelled at -0.35 mV, and cxd still falls by 1.2 mV/us, because the comparator has decided and cd pulls the driven collectors down. Three terms make up most of the difference. The kit's npn13G2 rectifies less than an ideal junction, and the DC curve of one unit at the block's bias (ideality 1.023) gives 8.20 mV at 30.98 mV, while the pair alone behind the same input network with its collectors held gives 8.14 mV. The falling collectors pull bd down through the driven units' base-collector capacitance (about 0.15 pF), which holds v(bd) - v(br) near -0.35 mV against about -0.07 mV from the rectified base currents alone. The collectors' own capacitance (about 0.24 pF) carries about 0.3 nA while cxd falls, which reads 0.08 mV low. Once cxd stops, bd should recover with Rb (1.106 Mohm) times Cc and Cin, about 4.8 us, and the figure should rise to about 8.0 mV, less what the lower cxd then takes off (a static check with br forced to +4.7 mV, out high and cxd 24 mV under its rest, put the collector-current figure 0.11 mV under the forced difference). That is still about 0.5 mV under the prediction, because VT ln I0(A/VT) leaves out the model's ideality. That end was not run. The 20 ps limit set every step at both tolerances, so reltol only tightened Newton's tolerance. In 25 ns runs, steps of 10 ps and 5 ps moved the figure of the 10 ns to 15 ns window by 0.005 mV and 0.007 mV, and gear integration at 5 ps by 0.006 mV (run with ngspice-45 on build/wur.spice, sha256 07860f5050a7, built from d3bc943 with the gain-stage change then uncommitted in schematics/wur.sch, m7a and m7b at 1.2 um and an 8.2 um MIM from g to vss, typical corner, reltol = 1e-5 and 1e-6, at most 20 ps a step or 20.8 points a period, 380,000 points to 7.6 us, 6.3 ms and 3.0 Newton iterations a point, 2,397 s on one core each). The unit, pair and static decks were scratch runs and were not kept. |
| `wur_pattern_convergence.py` | Do the pattern bench's errors and margin stay the same at half the step and a tenfold tighter tolerance? | No. On the pulse filter of the stop issue's second session (run on the netlist of that change's `make signoff-wur`, 19 min 38 s on six cores) every decoding gave 0 errors as in sign-off, and margin_mv moved from 1.741 to 1.739 mV (typical), 2.389 to 2.299 mV (slow_cold), 0.665 to 0.678 mV (slow_hot), 0.838 to 0.799 mV (fast_hot) and 2.568 to 2.795 mV (fast_cold), so only fast_cold misses the 0.1 mV allowed. The figures that follow are from the carrier issue. The script runs the three decodings and the margin run of every corner again on the header and netlist of the last `signoff run signoff/wur.toml`, with six breakpoints a carrier period instead of three in the decodings, 32 clock steps a period instead of 16 in the margin run, a 1 us step limit instead of 2 us and reltol = 1e-4, and compares with that run's figures. The -2 mV decoding gave 12 errors at fast_cold (0 in sign-off) and 18 at fast_hot (2 in sign-off), all extra transitions of out at the rising edges, and every other decoding gave 0 as in sign-off. margin_mv moved from 2.142 to 1.915 mV (typical), 2.528 to 2.725 mV (slow_cold), 0.716 to 0.902 mV (slow_hot), 2.075 to 2.392 mV (fast_hot) and 2.798 to 2.914 mV (fast_cold), against 0.1 mV allowed. In scratch runs of the -2 mV decoding with one change at a time, six breakpoints a period alone gave 0 errors at fast_cold and 14 at fast_hot, and reltol = 1e-4 alone gave 12 and 18. A decoding took 63,500 to 103,700 points against 28,500 to 37,000 in sign-off (run with ngspice-45 at the carrier issue on the block of its sign-off runs, 41 min on six cores). |
| `wur_pair_stop.py`, with `wur_pair_stop/run.sp` and `wur_pair_stop/cells.spice` | Why did 5 of 240 held-out offset runs stop on a time step too small at the pair's xa1, and does the netlist mend hold on the sample that stopped first? | The gain stage caused it, and the mend holds. `run.sp` and `cells.spice` are the deck and the block's cells that `signoff sim signoff/wur.toml offset --samples 120 --seed 231223 --corner typical --at temp=0,60 --schematic` wrote for sample 312230017 at 0 °C on the block before the mend, kept unchanged. The script moves the kit's paths to `PDK_ROOT`, writes the lines of signoff's start-up file for the kit (without its source path) and runs the deck twice. The block as built must stop within 0.1 ms of 19.342 ms on xdut.xpair.xa1. The block with the mend (a 2 um by 2 um MIM from g to vss, m7a and m7b at L 1.2 um) must reach 63 ms. Any other outcome, a missing or garbled log or a short offset.dat fails it (`tests/test_pair_stop.py`, which also runs it). With ngspice-45 at the stop issue both runs did as required, in 4 s and 9 s. The mend does not hold on every sample: with another seed, 2 of 240 offset runs still stopped (finding 17). The cause is given in finding 17 of `doc/design_review.rst`. The trapping of the first invalid floating-point operation was a scratch run and was not kept. |
