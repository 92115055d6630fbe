# benches

Every testbench is a plain ngspice deck in this folder, with a title line, and prints its figures as `name = value`. A post script or a command that a bench needs is kept next to its deck. signoff runs the benches of `signoff/wur.toml` on the extracted netlist of the block's layout at each corner and judges their figures against `signoff/wur.limits.toml`. The transient decks select KLU (`.option klu`), because the extracted netlist hangs every resistor body on a net that only capacitors touch, on which ngspice's default sparse solver is about six times slower. A run whose ngspice log holds a NaN, the kit's temperature limiting message, a step too small or an aborted simulation fails, also when it finished (`levelwake/ngspice.py`). The primitive benches of `signoff/prim.toml` run the same way on the demo cells.

| Bench | Deck | Run by | Figures |
|---|---|---|---|
| offset | `wur_offset.sp` | post `wur_offset.py` | rising_mv, falling_mv, offset_mv |
| startup | `wur_startup.sp` | post `wur_startup.py` | settle_us, dc_inject_ua |
| noise | `wur_noise.sp`, `wur_noise_tran.sp` | command `wur_noise.py` | rms_uv, ratio |
| idle | `wur_idle.sp`, and `wur_offset.sp` for the falling trip at nominal runs | command `wur_idle.py` | idd_ua, toggles, margin_mv |
| carrier | `wur_carrier.sp` | post `wur_carrier.py` | shift_rf_mv, shift_sim_mv, ratio |
| pattern | `wur_pattern.sp` | command `wur_pattern.py` | errors, idd_ua, ripple_mv, margin_mv |
| sensitivity | `wur_pattern.sp` | command `wur_sensitivity.py` | errors |
| mirror, res, cap, pair | `mirror_ratio.sp`, `res_ratio.sp`, `cap_ratio.sp`, `pair_offset.sp` | deck | ratios of the demo cells |

Every transient bench of wur starts with the same 10 us supply ramp from 0 V, so no operating point of the self-biased reference is assumed. The noise, idle, pattern and sensitivity benches first run `wur_noise.sp` at their own corner and size the noise current at br from it.

## Pattern and sensitivity

The word 0xB27C14DD is sent MSB first at 10 kb/s after two idle bits, and one idle bit follows it. The rf port is driven from 50 ohm on a 1 MHz simulation carrier, 0.5 dB below the stated available power (`levelwake/bench/rf.py`). The carrier bench shows at every corner that this derating leaves the simulation carrier's signal below the 2.4 GHz one. A bit of out is sampled at three quarters of its bit time, and errors counts every wrong sample and every transition of out beyond the 18 of the frame itself, so chatter counts.

The pattern bench decodes the word three times: with no forced difference, and with v(bd) - v(br) forced to +2 mV and -2 mV over the idle bits. The force is a DC current into br, solved from the transfer of the noise run's .ac at 10 Hz and the first decoding's own idle difference, and each decoding prints the difference it probed. errors, idd_ua and ripple_mv are the worst of the three. ripple_mv is the largest peak-to-peak of v(cd) over one carrier period with the carrier on, less its straight-line trend.

A fourth run, with no noise, finds the signal margin. Under a steady carrier the forced difference steps to -6.5 mV and is then ramped back to 0 mV in 0.4 ms. The start lies 1.7 mV beyond the deepest trip seen at any corner (about -4.8 mV), and the ramp moves the difference by 0.016 mV in a carrier period. The deck also writes v(xdut.g), the gain stage's output, and in this run the difference is read where g first rises through half the supply, not where out does. The pulse filter on gb holds out low until g has stayed high for about 5.5 us (fast_hot) to 13 us (slow_cold), and the output's rising edge kicks the difference, so a window timed from out reads the ramp late and holds the kick. At slow_hot g rose 9.8 us before out, the difference followed the ramp through g's crossing, and the kick raised the period before out's crossing by about 0.17 mV.

margin_mv is the difference averaged over the margin window, taken against the signal, less 2 mV. The window is the last whole carrier period that ends at or before g's crossing. The carrier's phase is fixed from t = 0, so the window runs between whole microseconds at the 1 MHz carrier. The bench prints these figures of the margin run:

| Figure | Meaning |
|---|---|
| g_to_out_us | delay from g's rising crossing to out's |
| margin_window_us | start of the margin window |
| margin_ramp_mv | change of the difference over one period due to the ramp, from the period before the window against the one ten periods earlier |
| margin_at_out_mv | the margin read over the period before out's rise instead, which holds the kick |
| margin_difference_mv | the difference over the margin window |
| margin_mv | the signal margin |

The run fails if out or g is high when the ramp starts, if g never rises or out does not follow it, if g rises under 12 periods into the ramp, or if margin_ramp_mv is not under 0.02 mV.

While the carrier is on, the step is set by breakpoints. In the decodings a dummy source places one every third of a carrier period, which gives about 16 points a period at uneven steps, and elsewhere the step may grow to 2 us. The detector's signal is a current rectified by the junction, and ngspice's sum of it over uneven steps is biased: on the margin ramp at slow_hot, v(bd) jumped by up to 0.5 mV and the margin read 0.47 mV low. The margin run therefore holds its step to a 16th of a carrier period (62.5 ns) on its `tran` card, from start to end. It used to step on the edges of an XSPICE square-wave clock, but at gear order 1 ngspice-45 writes past the end of a state vector at the first step of any deck with an XSPICE model that keeps analog states, on either solver, and under KLU that ended the margin run in a heap corruption (`study/README.md`). On the extracted netlist at typical the held step reads within 0.02 mV of the clock on the default solver, in a third of the time. On the schematic it reads 0.26 mV lower than the clock, and finer held steps rise towards the clock's figure (`levelwake:miss:margin_step`). A decoding on clock edges took 70,000 to 95,000 points and 265 s to 540 s on the schematic, so the decodings keep the cheaper grid. The once-off convergence run (`study/wur_pattern_convergence.py`) shows that this grid and ngspice's default reltol hide chatter: at six breakpoints a period and reltol = 1e-4 the -2 mV decoding gains 12 errors at fast_cold and 16 at fast_hot, all at rising edges, so errors reads low at the fast corners. See `study/README.md`.

The sensitivity bench sends the same word at -29 dBm. It decodes with +2 mV and -2 mV only when the word comes through with no forced difference, so its errors figure is otherwise that of the first decoding alone.
