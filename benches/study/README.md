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
| `wur_rf_reference.sp`, run by `wur_rf_reference.py` | Does a 2.4 GHz transient of wur at -25 dBm, and the same netlist on the simulation carrier at the pattern bench's derated amplitude, agree with the carrier bench within 0.2 mV at the typical corner? Which carrier gives the larger shift, and does reltol = 1e-6 move the 2.4 GHz figure by less than 0.1 mV against 1e-5? | Both carriers miss the bench by about 0.46 mV, and the simulation carrier gives the smaller shift, so the pattern bench's 0.5 dB derating is conservative at this corner. The figure is VT ln of the driven over the replica collector current, each averaged over windows of whole carrier periods (0.5 us at 2.4 GHz, 1 us at 1 MHz), less its value at .op. A run counts as settled when its last window lies within 0.01 mV of the window 2 us before it. At 2.4 GHz the run of 2,400,000 points at reltol = 1e-5 settles at 8.0976 mV in its last window (47.0 us to 47.5 us), where it moved by 0.0001 mV over 2 us, 0.460 mV under shift_rf_mv = 8.5572. Its windows up to 19.5 us equal those of the shorter run at the same tolerance to the fifth decimal. The two shorter runs of 1,000,000 points end at 8.0475 mV at reltol = 1e-5 and 8.0426 mV at 1e-6 (19.0 us to 19.5 us), so the tighter tolerance moves the figure by 0.005 mV. They were still rising by 0.023 mV over their last 2 us, and the figure rose with a time constant of about 6 us while v(bd) - v(br) recovered from -0.36 mV to -0.079 mV, once cxd had stopped falling. On the simulation carrier the source is 33.576 mV peak open circuit (-25 dBm less 0.5 dB), which the deck's .ac turns into 29.774 mV on the junction and shift_sim_mv = 7.9482, the carrier bench's figure. The window from 57 us to 58 us gives 7.4953 mV, 0.453 mV under the bench, and half the step (2.5 ns) moves it by 0.00004 mV. The simulation carrier is 0.602 mV under the settled 2.4 GHz figure. Inverting VT ln I0(A/VT) on both figures gives 0.140 dB as the derating at which they would agree, so the pattern bench keeps about 0.36 dB in hand, and a run at 0.172 dB gave 8.0421 mV. Both carriers miss VT ln I0(A/VT) by about the same amount, because the law leaves out what they share. The kit's npn13G2 rectifies less than an ideal junction (a DC curve of one unit at the block's bias, ideality 1.023, gave 8.20 mV at 30.98 mV in a scratch run of the first session), and the collectors that fall after the comparator decides pull bd down through the driven units' base-collector capacitance. In 25 ns runs of that session, on build/wur.spice sha256 07860f5050a7, steps of 10 ps and 5 ps moved the 2.4 GHz figure by 0.005 mV and 0.007 mV, and gear integration at 5 ps by 0.006 mV. `wur_rf_reference.csv` holds every figure and is written by `--post`. `tests/test_rf_reference.py` reads it, keeps the 0.2 mV comparison as an expected failure and requires the judged runs to be settled and the simulation carrier to lie under 2.4 GHz. Every run used ngspice-45 on build/wur.spice, sha256 b3c7b48dd68c, built from 59297b4 with the pulse filter on gb, at the typical corner and 27 degC, one thread each. At 2.4 GHz, `wur_rf_reference.py --points 1000000 --tag s20_` ran 1,000,000 points to 20.0 us at most 20 ps a step (20.8 points a period) at reltol = 1e-5 and 1e-6 on cores 6 and 7 in 2,397 s and 2,418 s, and `wur_rf_reference.py --tolerance 1e-5 --points 2400000 --tag s50_` ran 2,400,000 points to 48.0 us on core 6 in 6,403 s. On the simulation carrier, `wur_rf_reference.py --carrier sim --tag s20_` ran 12,000 points to 60 us at most 5 ns a step (200 points a period) at reltol = 1e-5 on core 5 in 29 s, the same with `--step 2.5n` ran 24,000 points in 58 s, and with `--derating 0.172` in 35 s. `wur_rf_reference.py --post --tag s20_ --settle-tag s50_` read them with the carrier bench's figures from `signoff sim signoff/wur.toml carrier --corner typical --schematic` and wrote the table. |
| `wur_pattern_convergence.py` | Do the pattern bench's errors and margin stay the same at half the step and a tenfold tighter tolerance? | No. On the pulse filter of the stop issue's second session (run on the netlist of that change's `make signoff-wur`, 19 min 38 s on six cores) every decoding gave 0 errors as in sign-off, and margin_mv moved from 1.741 to 1.739 mV (typical), 2.389 to 2.299 mV (slow_cold), 0.665 to 0.678 mV (slow_hot), 0.838 to 0.799 mV (fast_hot) and 2.568 to 2.795 mV (fast_cold), so only fast_cold misses the 0.1 mV allowed. The figures that follow are from the carrier issue. The script runs the three decodings and the margin run of every corner again on the header and netlist of the last `signoff run signoff/wur.toml`, with six breakpoints a carrier period instead of three in the decodings, 32 clock steps a period instead of 16 in the margin run, a 1 us step limit instead of 2 us and reltol = 1e-4, and compares with that run's figures. The -2 mV decoding gave 12 errors at fast_cold (0 in sign-off) and 18 at fast_hot (2 in sign-off), all extra transitions of out at the rising edges, and every other decoding gave 0 as in sign-off. margin_mv moved from 2.142 to 1.915 mV (typical), 2.528 to 2.725 mV (slow_cold), 0.716 to 0.902 mV (slow_hot), 2.075 to 2.392 mV (fast_hot) and 2.798 to 2.914 mV (fast_cold), against 0.1 mV allowed. In scratch runs of the -2 mV decoding with one change at a time, six breakpoints a period alone gave 0 errors at fast_cold and 14 at fast_hot, and reltol = 1e-4 alone gave 12 and 18. A decoding took 63,500 to 103,700 points against 28,500 to 37,000 in sign-off (run with ngspice-45 at the carrier issue on the block of its sign-off runs, 41 min on six cores). |
| `wur_pair_stop.py`, with `wur_pair_stop/run.sp` and `wur_pair_stop/cells.spice` | Why did 5 of 240 held-out offset runs stop on a time step too small at the pair's xa1, and does the netlist mend hold on the sample that stopped first? | The gain stage caused it, and the mend holds. `run.sp` and `cells.spice` are the deck and the block's cells that `signoff sim signoff/wur.toml offset --samples 120 --seed 231223 --corner typical --at temp=0,60 --schematic` wrote for sample 312230017 at 0 °C on the block before the mend, kept unchanged. The script moves the kit's paths to `PDK_ROOT`, writes the lines of signoff's start-up file for the kit (without its source path) and runs the deck twice. The block as built must stop within 0.1 ms of 19.342 ms on xdut.xpair.xa1. The block with the mend (a 2 um by 2 um MIM from g to vss, m7a and m7b at L 1.2 um) must reach 63 ms. Any other outcome, a missing or garbled log or a short offset.dat fails it (`tests/test_pair_stop.py`, which also runs it). With ngspice-45 at the stop issue both runs did as required, in 4 s and 9 s. The mend does not hold on every sample: with another seed, 2 of 240 offset runs still stopped (finding 17). The cause is given in finding 17 of `doc/design_review.rst`. The trapping of the first invalid floating-point operation was a scratch run and was not kept. |
| `wur_crossings.py`, with `signoff/wur_crossings.toml` | Does any crossing of the plan's corners stop the block or miss a row: slow and cold at 1.32 V, fast and hot at 1.08 V, typical at 0 °C and 60 °C, sf and fs, and ss with bcs passives and ff with wcs passives at 0 °C and 60 °C? | No. Every bench that gives a row's figure (pattern, idle, noise, startup, offset at its nominal trip, carrier) ran once at each of the ten crossings on the schematic of 44823dd, and all 100 figures met their limits with no run stopped, so no crossing is kept as a corner. The closest were signal_margin 0.596 mV at ss with bcs at 60 °C (0.665 mV at slow_hot in sign-off), idle_margin 0.614 mV and carrier ratio 1.050 at slow_cold at 1.32 V, start-up 539 us at slow_cold at 1.32 V and supply current 0.457 uA at fast_hot at 1.08 V. The table is `doc/crossings.rst`, which the script writes (18 min on five cores). At that issue the idle bench read the falling trips of the locked corners from a table of schematic runs and ran the offset deck itself only at a crossing. It now runs the offset deck at every nominal run. `tests/test_crossings.py` tests the reading and judging. |

## The margin run under KLU

The margin run used to step on the edges of an XSPICE square-wave clock (`agrid`). With `.option klu` it aborted at about 0.84 ms on the schematic at typical, with "corrupted size vs. prev_size". KLU is not the cause. At `method=gear maxord=1`, ngspice-45 writes past the end of a state vector at the first time step of every deck that holds an XSPICE model with analog states, on either solver. The solver only changes what lies behind that vector, and so whether glibc notices.

An XSPICE model reserves its states with `cm_analog_alloc` when it first loads. That call grows `CKTstates[0]` to `CKTstates[maxord + 1]`, which is three vectors at gear order 1. `CKTsetup` has already allocated four, `CKTstates[0]` to `CKTstates[3]`, at their size before any XSPICE state. On its first step DCtran copies `CKTnumStates` values from `CKTstates[1]` into `CKTstates[2]` and `CKTstates[3]`, so the second copy runs past the end by the XSPICE states, 10 doubles (80 bytes) for `square`. This was read in copies of ngspice's `cm.c`, `cktsetup.c` and `dctran.c` in a code index, not in the ngspice-45 source. In the installed binary, which is stripped, the disassembly of DCtran holds both copies and the loop of `cm_analog_alloc` stops at `CKTmaxOrder + 1`. valgrind memcheck (run it with `--redzone-size=256`) puts every invalid write on the copy into `CKTstates[3]`:

| Deck, stopped at 20 us | Solver | Invalid writes |
|---|---|---|
| margin deck with the clock, schematic | default | 10 of 8 bytes past a block of 138,264 bytes |
| margin deck with the clock, extracted | KLU | 10 past a block of 165,160 bytes |
| margin deck without the clock, step held to 62.5 ns | KLU | none |

`wur_xspice_states.py` writes and runs reduced decks of a few lines over 1.25 ms at gear order 1, with the envelope and the clock as the margin deck had them, into `build/study/xspice_states` (`--valgrind` runs each under memcheck).

| Case | Solver | Exit | Invalid writes |
|---|---|---|---|
| clock, gated carrier source and RC | KLU | abort, "free(): invalid pointer" | 10 |
| clock, gated carrier source and RC | default | completes | 10 |
| clock, gated carrier source and RC, maxord=2 | KLU | completes | 0 |
| clock, 1 MHz sine source into 50 ohm | KLU | segmentation fault | 10 |
| clock alone | KLU | completes | 10 |
| XSPICE gain model, which has no states | KLU | completes | 0 |
| carrier source and RC, no XSPICE | KLU | completes | 0 |

Breakpoints, the digital/analog node, the gating by `cntl_array` and the ordering of KLU are not needed. Whether the run aborts depends on the heap layout: on the extracted netlist the margin deck with the clock ran to the end under KLU, although it still wrote past the vector. Every margin run signed off before this change ran with the clock on the default solver, so each of them wrote past the vector. Whether that moved any figure was not shown.

The margin run now has no clock, and its `tran` card holds the step to 62.5 ns, 16 a carrier period, from start to end. Breakpoints from `vgrid` at 16 a period do not replace the clock, because ngspice cuts the step after every breakpoint to a tenth of the spacing. The figures are for typical, one ngspice-45 run on one core:

| Netlist | Step control | Solver | Points | Points a period, carrier on | Time | margin_mv |
|---|---|---|---|---|---|---|
| schematic | clock | default | 13,138 | 28.3 | 34.6 s | 1.850 |
| schematic | clock | KLU | aborted at 0.84 ms | | 6.5 s | |
| schematic | step held to 62.5 ns | default | 20,096 | 16.05 | 50.7 s | 1.589 |
| schematic | step held to 62.5 ns | KLU | 20,096 | 16.05 | 45.9 s | 1.589 |
| schematic | `vgrid` at 16 a period | KLU | 30,800 | 71.6 | 73.4 s | 1.742 |
| extracted | clock | default | 31,286 | 72.1 | 299.7 s | -0.155 |
| extracted | clock | KLU | 31,306 | 72.1 | 125.1 s | -0.134 |
| extracted | step held to 62.5 ns | KLU | 23,912 | 25.2 | 100.6 s | -0.137 |
| extracted | `vgrid` at 16 a period | KLU | 30,331 | 70.8 | 105.5 s | -0.184 |

On the extracted netlist, where the rows are judged, the held step reads 0.018 mV above the clock on the default solver in a third of its time. On the schematic it reads 0.262 mV below, and held steps converge slowly at gear order 1 there:

| Held step | Points | Time under KLU | margin_mv |
|---|---|---|---|
| 62.5 ns | 20,096 | 45.9 s | 1.589 |
| 31.25 ns | 40,065 | 79.4 s | 1.719 |
| 25 ns | 50,063 | 92.0 s | 1.697 |
| 15.625 ns | 80,055 | 148.2 s | 1.761 |
| 12.5 ns | 100,050 | 190.6 s | 1.795 |
| 6.25 ns | 200,034 | 394.7 s | 1.848 |

The clock did not step evenly on the schematic either. Its edges lay 0.35 ns after the whole microseconds, and from about 0.91 ms its steps broke up, so that none of the 32 steps in the margin window was 62.5 ns. Gear order 2 with the clock avoids the overflow, but the bench's ramp check then fails (0.041 mV over the window). Not shown: which block follows `CKTstates[3]`, why the overflow is fatal under KLU on the schematic but not on the extracted netlist, why the clock's steps break up after 0.91 ms, and the held step at any corner but typical. These runs were made in a scratch copy of this change, not in CI.
