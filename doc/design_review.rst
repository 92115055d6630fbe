Design review
=============

This is the project's record of the design review of levelwake and its detector block wur. Each finding is listed with the test or run that answers it and whether that test or run exists yet. A later change fills in each row as its part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Finding
     - Severity
     - Covered by
     - Status
   * - 1
     - At -25 dBm the detector shift is about two thirds of the first estimate. The source resistance against the input reactance and the base-emitter capacitance against Cf had been left out, and with the worst offset the shift fell below the trip point.
     - serious
     - Spec rows ``signal_margin`` and ``idle_margin`` in ``signoff/wur.limits.toml``, at every corner.
     - Both exist on the schematic. ``idle_margin`` is described under S4. ``signal_margin`` comes from the pattern bench's margin run (``benches/README.md``): under a steady -25 dBm carrier the forced difference is ramped back from -8 mV, and the difference at which out rises, against the signal, less 2 mV is the figure. ``tests/test_pattern.py`` checks the ramp's reader by hand, just either side of 0 mV. In ``signoff sim signoff/wur.toml pattern --schematic`` at the carrier issue the least margin was 0.716 mV at slow_hot, and 2.075 mV to 2.798 mV at the other corners. That run's ramp stepped evenly; on uneven steps the same margin read 0.47 mV low (see finding 4). On the extracted netlist the row misses at typical, slow_hot and fast_hot, least -1.089 mV at fast_hot in the clean-clone CI run of bdc32e5 (``wur:spec:signal_margin``, see finding 21).
   * - 2
     - A 2.4 GHz transient at ngspice's default tolerance is wrong. The rectified current of a unit is about 3e-5 of its junction displacement current, and at reltol = 1e-3 the base drifts by tens of millivolts in step with the time step.
     - serious
     - The once-off 2.4 GHz reference run at reltol = 1e-5 and 1e-6, which must differ by less than 0.1 mV.
     - Run once, outside CI, at the typical corner (``benches/study/wur_rf_reference.sp`` with ``benches/study/wur_rf_reference.py``, results in ``benches/study/README.md``). The figure is VT ln of the driven over the replica collector current, averaged over whole 2.4 GHz periods. At the offset issue two runs of 1,000,000 points to 20 us on the netlist of 59297b4 gave 8.0475 mV at reltol = 1e-5 and 8.0426 mV at 1e-6 in their last window (19.0 us to 19.5 us), so the tighter tolerance moves the figure by 0.005 mV (limit 0.1 mV, met). A run of 2,400,000 points at 1e-5 settled at 8.0976 mV, against the carrier bench's 8.557 mV (finding 20, ``levelwake:miss:rf_reference``).
   * - 3
     - The carrier bench cannot measure its figure from the slope of det. After the carrier changes, det falls fast enough that Isink + Cf dv/dt turns negative, and the slope that matters is smaller than the tolerance and the ripple.
     - serious
     - Spec row ``carrier_equivalence``, taken from ``.ac`` of the extracted input network at both carriers, and the once-off settled 2.4 GHz transient at the typical corner.
     - Exists on the schematic. ``benches/wur_carrier.sp`` runs ``.op`` and one ``.ac`` point at 2.4 GHz and one at the 1 MHz simulation carrier, and its post script ``benches/wur_carrier.py`` turns the junction amplitudes into VT ln I0(A/VT) at -25 dBm and at the pattern bench's amplitude, 0.5 dB lower. ``tests/test_carrier.py`` checks the source amplitude (35.57 mV at -25 dBm) and the shift against A^2/(4 VT) and a five-term series of I0 by hand. In ``signoff sim signoff/wur.toml carrier --schematic`` at the carrier issue ``carrier.ratio`` was 1.049 (slow_cold) to 1.126 (fast_hot). The once-off 2.4 GHz transient gives 0.83 mV less than the bench's prediction at -25 dBm (see finding 2).
   * - 4
     - The simulation carrier of about 1 MHz leaves ripple on det as large as the threshold.
     - serious
     - The figure ``pattern.ripple_mv``, and the once-off run of the pattern bench at half the time step and a tenfold tighter tolerance, which must give the same errors and margin.
     - ``pattern.ripple_mv`` exists on the schematic: the largest peak-to-peak of v(cd) over one carrier period with the carrier on, less its trend, worst of the three decodings (hand test in ``tests/test_pattern.py``). It was 33 mV (slow_cold) to 126 mV (fast_hot) in ``signoff sim signoff/wur.toml pattern --schematic`` at the carrier issue, and at fast_hot out chattered once in the -2 mV decoding (see finding 14). The decodings step on breakpoints a third of a carrier period apart, on which v(bd) jumped by up to 0.5 mV in the step study (``benches/study/README.md``), and the margin run steps evenly, 16 times a period, on an XSPICE clock. The once-off run at half the step and a tenfold tighter tolerance (``benches/study/wur_pattern_convergence.py``) did not converge. The -2 mV decoding gave 12 errors at fast_cold and 18 at fast_hot against 0 and 2 in sign-off, all at rising edges, and margin_mv moved by -0.23 mV to +0.32 mV against 0.1 mV allowed, the least being 0.902 mV at slow_hot. So ``pattern_errors`` reads low at the fast corners and the ripple chatters more than the sign-off run shows (``levelwake:miss:pattern_convergence``, ``levelwake:miss:pattern_step``). A decoding took 28,500 to 37,600 points, 116 s to 231 s with eight runs on eight cores, against the plan's 2 minutes (``levelwake:miss:pattern_minutes``).
   * - 5
     - The start-up row passes a block whose reference never starts, because a dead block is static and reads as settled.
     - serious
     - Spec row ``startup``, which counts the block as settled only when out is low, det - ref is within 0.5 mV of its final value and the supply current is within 50 % of a run that starts. Every transient bench starts from the same supply ramp. The planted fault ``startup_removed`` must fail ``spec:startup``.
     - Exists on the schematic. ``benches/wur_startup.sp`` runs a 10 us ramp, a 100 ms ramp and a 10 us dip to 0 V at every corner, and its post script ``benches/wur_startup.py`` (``levelwake/bench/settle.py``) counts the block settled only when out is low, v(bd) and v(br) are within 0.5 mV of their final values and the supply current is within 50 % of that of a run that the bench makes start by driving 1 uA into the reference node n for 50 us. ``tests/test_startup.py`` gives the reader a dead reference with a low out and static nodes, which never reads as settled, and each condition just inside and just outside. In ``signoff sim signoff/wur.toml startup --schematic`` at the start-up issue the worst settling time is 555 us at slow_cold (at most 1000 us). The fault ``startup_removed`` (``tests/faults/startup_removed.patch``) is planted with ``fails = "spec:startup"`` and is not caught: in the kit's models the reference starts from its own loop gain without the start-up path, and the worst settling time becomes 938 us at slow_cold. It stands open as ``wur:faults:startup_removed``. The bench's last run holds the reference in its zero-current state and prints the start-up path's current into n, ``dc_inject_ua``: 0.96 uA to 4.5 uA over the corners with the path, 1.5 pA to 96 pA without it.
   * - 6
     - The client's mirror call cannot meet the centroid rule, because a 1:1:2 ratio gives branches of one unit that cannot share a centroid.
     - serious
     - Tests that run each client call exactly as written, and the matching check on each demo cell.
     - Exists. ``tests/test_hbt_pair.py``, ``tests/test_mirror.py``, ``tests/test_cap_array.py`` and ``tests/test_res_array.py`` run the four client calls exactly as written, and the demo cells ``hbt_abba``, ``mirror_p112``, ``cap_44`` and ``res_abba8`` are those calls, with ``mirror_p112`` doubled to 2, 2 and 4 units as ``ABCC/CCBA``. ``signoff run signoff/prim.toml`` ended in SIGNOFF PASS on every demo cell, with DRC, LVS, extraction and the mirror, resistor and capacitor benches at every corner. The matching check (``make check``, ``python -m levelwake.check``) proves the centroids, dummies and guard ring of every demo cell from its GDS, and the faults ``abba_swapped`` and ``guard_deleted`` in ``signoff/prim.toml`` must fail it.
   * - 7
     - The drift of a PTAT threshold with temperature would be counted as offset and use up the 2 mV limit.
     - minor
     - Spec row ``offset`` at 0 °C and 60 °C, with VTH(T) at the bench's own temperature subtracted.
     - Exists on the schematic. ``benches/wur_offset.sp`` sweeps the probed difference up and back, and its post script ``benches/wur_offset.py`` subtracts the nominal rising trip at the bench's temperature from ``benches/wur_vth.csv``, which ``python -m levelwake.bench.vth`` writes from the same bench at the typical corner (3.178 mV, 3.484 mV and 3.772 mV at 0, 27 and 60 °C). ``tests/test_offset.py`` compares the table with VT ln(8/7) by hand at the three temperatures. The row runs as ``offset/schematic`` in ``signoff run signoff/wur.toml``. Runs had stopped on ngspice's timestep too small when the thermal node of an npn13G2 went to NaN, in 2 of the 80 runs at 0 °C both at the default reltol and at 1e-4 (other samples each time), and in 4 with only the vb diode's self-heating taken out, so at the start-up issue every npn13G2 of the block is netlisted without self-heating (selft=0; the warmest, the vb diode, heats by 0.3 mK), and the servo's gain is held at 1 mS from 1 ms on (its piecewise-linear gate had kept rising past its last point). The run at that issue finished all 80 runs and passed: \|mean\| + 3 sigma is 0.941 mV at 0 °C and 1.125 mV at 60 °C. On the extracted netlist the row passes, 1.478 mV at 60 °C in the clean-clone CI run of bdc32e5.
   * - 8
     - At 0.4 nA a unit the HBTs run at a VBE of 0.37 V to 0.5 V, below the 0.65 V to 0.96 V for which the kit states its npn13G2 model.
     - minor
     - Text in the sizing report and the datasheet saying that mismatch, current gain and rectification are extrapolated.
     - Exists in the sizing report. ``doc/sizing.rst``, written by ``python -m levelwake.sizing wur --rst doc/sizing.rst``, gives the VBE of an npn13G2 unit over the corners, including the 40 nA bias unit (0.36 V to 0.63 V in that run), and states that mismatch, current gain and rectification are extrapolated. The datasheet is not written yet.
   * - 9
     - The area target was smaller than the sum of its largest parts.
     - minor
     - Spec rows ``core_width`` and ``core_height``. ``hbt_pair`` places Nx = 1 units at a 7.1 um column pitch.
     - The 7.1 um pitch exists in ``hbt_pair``. The demo cell ``cap_cc`` (two 4 pF capacitors of 16 cells each) took 21,362 um2 with a ring of 28 full dummy cells and a routing channel under every row. At the dense-array issue ``cap_array`` places its cells at the least pitch that the MIM, TopMetal1 and Metal5 rules allow, frames them with dummy strips 1.14 um wide, and takes ``guard=None`` for an array with no diffusion. In that issue's ``make layouts`` ``cap_cc`` is 128.78 um by 75.1 um (1.82 times the MIM of its capacitors) and the new demo cell ``cap_pair`` (the same pair with ``guard=None``, for Cc and Cc' over the HBT array) is 125.78 um by 71.7 um; both pass DRC, LVS and extraction in ``signoff run signoff/prim.toml``. The denser routing raises the extracted coupling between the two capacitors of ``cap_cc`` from 19.4 fF to 56.3 fF between the top plates and from 15.9 fF to 77.6 fF between the bottom plates, which no row measures yet. The block layout is not built yet.
   * - 10
     - The CI time assumed that the benches run in parallel.
     - minor
     - A two-core timing (``taskset -c 0,1``) of a whole run in each issue that adds a bench.
     - A two-core timing changes with every bench, so it is given in the closing note of each change that adds one, not here. It was not measured for the offset bench. The change that adds the start-up bench measured a whole CI run on two cores. A clean-clone run at 581328c took 63 min 30 s on two cores. At the stop issue a clean-clone run of 32568af with an empty HOME took 33 min 19 s with ``taskset -c 0,1``, of which the wur sign-off's spec check took 1,699 s, against 45 minutes for a plan whose pattern bench is over its 2 minutes. The other six cores ran a second clean-clone run for its first 14 minutes and the pattern convergence study for the rest, so the figure is not from an idle machine. With the rows on the extracted netlist, a clean-clone run of bdc32e5 with an empty HOME took 85 min 44 s on two cores, of which the wur spec check took 4,183 s, while the other six cores ran a second clean-clone run and then the KLU study (``levelwake:miss:ci_minutes``).
   * - 11
     - The next-release blocks stand in ``signoff/pending`` and keep this release from being cut until they are built.
     - minor
     - The rows ``levelwake:next:synapse``, ``levelwake:next:lif_neuron`` and ``levelwake:next:receiver_pair`` in ``signoff/pending``.
     - Exists.

Second review (issue 8)
-----------------------

The second review gave six cases. Each one sets a rule that its part must keep when it is built, and each stands as a row in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 28 32 22 14

   * - No.
     - Case
     - Rule
     - Covered by
     - Status
   * - S1
     - The 10 us supply ramp can kick a reference that is started through a capacitor. A slow ramp or a supply dip may then leave it dead.
     - The startup bench also runs a ramp of 100 ms or longer and a supply dip with recovery at every corner, and reports the worst settling time. The start-up path must work at DC.
     - Spec row ``startup`` (passes on the extracted netlist, worst 576 us at slow_cold in the clean-clone CI run of bdc32e5); fault ``startup_removed``, open as ``wur:faults:startup_removed``
     - Exists on the schematic (see finding 5). The start-up path as first drawn did not work at DC: its leaker (W 0.15 um, L 10 um, gate on vss) leaked less than the mirror device xmk, so su followed vdd and the injector stayed off (0.2 nA of supply current with the reference held at zero at slow_cold, in a scratch run). The leaker is now W 1 um, L 1 um, whose off current is 39 to 149 times that of xmk with p at vdd over the corners, and an NMOS capacitor xcsu (W 2 um, L 2 um) holds su low while the supply ramps. With the reference held at zero the path now drives 0.96 uA (slow_cold) to 4.5 uA (fast_cold) into n. The 100 ms ramp settles by its end at every corner; ``benches/study/wur_ref_ramp.sp`` shows the reference current at slow_cold rising from 0.0008 nA at 10 ms to 12.7 nA at 100 ms, with the injector idle, because the reference starts from its own loop gain at about 0.3 V of supply. On the extracted netlist ``startup`` passes (worst 576 us at slow_cold in the clean-clone CI run of bdc32e5), and the fault, now cut in the core cell's layout as well, is still not caught (worst 702 us at slow_cold, ``wur:faults:startup_removed``).
   * - S2
     - With hysteresis, a part at the allowed -2 mV offset can latch high after the first RF bit, and no row measures the falling trip point.
     - The trip sweep runs in both directions. ``idle_margin`` is taken from the falling trip and ``signal_margin`` from the rising one.
     - Spec rows ``idle_margin`` and ``signal_margin``, open as ``wur:spec:idle_margin`` and ``wur:spec:signal_margin``
     - Exists on the schematic. ``benches/wur_offset.sp`` prints ``rising_mv`` and ``falling_mv``, and the block has no hysteresis, so the two differ only by the sweep's own lag (0.02 mV to 0.04 mV in ``python -m levelwake.bench.vth``). ``idle_margin`` is taken from the falling trip. ``signal_margin`` is the point at which out rises again under a steady carrier as the forced difference returns from -8 mV, which is the rising trip with the carrier on; out rises late on the ramp, so the figure errs low (see finding 1).
   * - S3
     - The pattern is never decoded with an offset in place, and the static margins leave nothing for time or noise.
     - The pattern bench also runs at every corner with +2 mV and -2 mV injected at det and ref and with noise on. ``pattern.errors`` is the worst count.
     - Spec row ``pattern_errors``, open as ``wur:spec:pattern_errors``
     - Exists on the schematic. ``benches/wur_pattern.py`` decodes the word with no forced difference and with v(bd) - v(br) forced to +2 mV and -2 mV at br (finding 15), with the noise current of the idle bench on, and ``pattern.errors`` is the worst of the three. ``tests/test_pattern.py`` decodes a recorded out trace and that trace with a flipped bit, a glitch and a late edge planted in it, each counted by hand. In ``signoff sim signoff/wur.toml pattern --schematic`` at the carrier issue every decoding gave 0 errors except the -2 mV decoding at fast_hot, where out fell and rose again within 1 us of the rising edge of the word's last bit (2 errors, ``wur:spec:pattern_errors/schematic``, see finding 14). At half the step and reltol = 1e-4 the -2 mV decoding gave 18 errors at fast_hot and 12 at fast_cold (see finding 4).
   * - S4
     - The comparator's own noise is in no bench and not in the idle margin.
     - A ``.noise`` analysis through the comparator's first stage at its trip point, referred to its input, goes into ``idle_margin`` and into the trnoise sources.
     - Spec rows ``idle_margin`` and ``noise_model`` (both pass on the extracted netlist, least idle margin 0.520 mV at slow_cold and noise ratio 0.996 to 1.000 in the clean-clone CI run of bdc32e5)
     - Exists on the schematic. ``benches/wur_noise.py`` runs ``.noise`` at the no-RF operating point, as the noise issue asked, not at the trip point: there cd sits near vdd and the first stage's gain is about 6, so the mirror in triode adds to the noise, and the trip point was not simulated. The noise at cd is referred to v(bd) - v(br) through that gain and integrated from 312.5 Hz to the first stage's bandwidth. At the typical corner the density at 1 kHz is 238 nV/rtHz, of which the pair's collector shot noise is 75 nV/rtHz against 73 nV/rtHz by hand (``tests/test_noise.py``). The noise current at br of the idle bench (trrandom, which follows the run's seed, where trnoise does not) is sized from the same run of its own corner and sample, and ``noise.ratio``, the transient's rms over the ``.noise`` one over the same band, was 1.002 at typical and 1.005 at slow_hot in ``signoff sim signoff/wur.toml noise --schematic`` at the noise issue. ``idle_margin`` subtracts six times that rms (61 uV to 72 uV over the corners) from the falling trip; its least value there was 0.743 mV at slow_cold.
   * - S5
     - A quasi-static MOS model shows the full capacitance of a long MOS filter capacitor at 2.4 GHz, so the carrier bench cannot see its channel resistance.
     - The channel length of the MOS part of Cf is bounded by a hand calculation of its channel resistance at 2.4 GHz, and that resistance is put in the carrier bench. The alternative is to build enough of Cf as MIM.
     - Spec row ``carrier_equivalence``, open as ``wur:spec:carrier_equivalence``
     - Cf is MIM (cap_cmim, 73 um by 73 um, 8 pF, e to vss) in ``schematics/wur.sch``, so it has no channel resistance to bound. A thin-oxide PMOS Cf with its gate on e was rejected because its gate current into e (31 nA at the typical corner and 162 nA at fast_hot for 800 um2, in a scratch ngspice run) is of the order of the tail current. ``tests/test_carrier.py`` reads ``build/wur.spice`` and requires that no MOS device has its gate on e and that every capacitor on e is a cap_cmim, and bounds the kit model's 55 mOhm series resistance at 0.73 % of Cf's reactance at 2.4 GHz. Its hand value of the study deck's MOS capacitor, a distributed RC line with both ends grounded, gives 186 ohm against the twenty-segment deck's 62.8 ohm, and stays as a listed miss (``levelwake:miss:channel_line``). ``carrier_equivalence`` passes on the schematic (see finding 3).
   * - S6
     - ``no_toggle_mismatch`` counts only transitions, so a sample whose output is stuck high or whose reference never started passes.
     - The idle bench counts out high at any time after start-up as a toggle, and fails a sample whose supply current shows that the reference has not started.
     - Spec row ``no_toggle_mismatch`` (passes on the extracted netlist, no toggle in any of the 48 samples in the clean-clone CI run of bdc32e5)
     - Exists on the schematic. ``levelwake/bench/idle.py`` adds one toggle when out is high at any point of the 32 bit times and one when the mean supply current is under 50 nA, a third of the least current of a started block; ``tests/test_idle.py`` fails a recorded out that stays high and a supply trace of a reference that never started. In ``signoff sim signoff/wur.toml idle --schematic`` at the noise issue no corner and none of the 48 samples toggled.

Review of the shared-emitter block
----------------------------------

The third review read the changed plan. Each finding is listed with the test or run that covers it on this version.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20

   * - No.
     - Finding
     - Covered by
     - Status
   * - 12
     - The first block does not fit in 150 um by 150 um, because its MOS pairs need 12,288 um2 of gate beside a 96-unit array.
     - The area table of ``python -m levelwake.sizing wur``, from the real outlines of the primitives; spec rows ``core_width`` and ``core_height``.
     - The sizing picks 80 units a side and a 7:8 mirror of W 8 um by L 4 um, and predicts 1.772 mV, 1.873 mV and 1.998 mV of \|mean\| + 3 sigma + 0.4 mV in hand at 0, 27 and 60 °C. At the layout issue res_array was made dense (its bars stand at the least pitch of the kit's rules, Gat.b for rhigh) and Rb was halved to 8 units of 0.5 um by 21.25 um a side. wur_rb fell from 2,293 um2 to 628 um2 and wur_rref from 4,359 um2 to 1,837 um2, and the area table of ``doc/sizing.rst`` gives 21,315 um2 with the MIM over the devices, under 22,500 um2, with the same 25 % routing allowance. With Rb halved, ``make signoff-wur`` on the schematic met every binding row: the least carrier ratio rose from 1.049 to 1.057, the input noise fell by about 17 %, the idle margin rose from 0.598 mV to 0.610 mV, and the least signal margin fell from 0.665 mV to 0.249 mV at slow_hot, most of it a kick of out's rising edge in the margin window (``levelwake:miss:margin_window``). Four units a side gave 24 errors at fast_hot in the -2 mV decoding, because Rb then loads the input network at the 1 MHz simulation carrier. The reference resistors were then folded into 20 units of 39.4 um a side (the same drawn length, 36.5 um by 49.2 um), and the core cell's long devices turned on end (56.9 um by 45.5 um), so that every part fits the strip above the pair. ``python -m levelwake.build wur --out build/wur.gds`` builds the block in 150 um by 150 um, and ``make layout-wur`` passes the matching check on its ``wur_pair`` cell and signoff's DRC, LVS and extraction (``signoff run signoff/wur.toml -D block_layout=build/wur.gds --only drc,lvs,pex``), all at the layout issue. ``core_width`` and ``core_height`` are judged on the layout and pass, 150 um by 150 um in the clean-clone CI run of bdc32e5.
   * - 13
     - The first stage is too slow to decide at the offset margin.
     - The decision delay in the sizing report at slow_hot and slow_cold with 2 mV forced against the signal; ``pattern_errors`` with the +2 mV and -2 mV decodings.
     - ``python -m levelwake.sizing wur`` simulates the block with a 1 MHz carrier of 35.6 mV open-circuit peak and gives 7.0 us at slow_cold and 7.4 us at slow_hot, with v(bd) - v(br) at -2.000 mV. The cascodes and a clamp on cd that keeps them in saturation are in the schematic. The pattern bench's +2 mV and -2 mV decodings gave 0 errors at every corner but one: at fast_hot the -2 mV decoding chattered once at a rising edge (see S3 and finding 14).
   * - 14
     - The simulation carrier makes out chatter.
     - The ripple at the gain stage's input in the sizing report; ``pattern.ripple_mv`` and ``pattern_errors``.
     - Open. The same sizing run gives 38.6 mV peak to peak at slow_cold and 50.0 mV at slow_hot on cd with 2.4 pF collector filter capacitors, which is not well below the gain stage's n VT of 29 mV to 36 mV. By the report's scaling each capacitor must grow to about 6.7 pF. ``pattern.ripple_mv`` is 33 mV (slow_cold) to 126 mV (fast_hot) (see finding 4), still not well below n VT. At fast_hot, where it is largest, out fell and rose again within 1 us of a rising edge in the -2 mV decoding, which ``pattern_errors`` counts as 2 errors, and the convergence run of finding 4 shows more of the same at both fast corners. Five changes to the gain stage were tried later in the carrier issue, and none is kept. Unless named, each figure below is from a scratch decoding of the pattern bench's own deck on the changed netlist, with the force of the sign-off run, and the decks were not kept. An RC of 1.2 Mohm of rhigh and 2 pF of thick-oxide NMOS ahead of m6 cut the ripple at m6's gate to 1.7 mV to 6.7 mV, but cd's recovery current of about 1 nA then had to charge the 2 pF, and out stayed high into the following bit in the no-force or the +2 mV decoding at typical, slow_cold and slow_hot (9 errors each, ``signoff sim signoff/wur.toml pattern --schematic``, whose margin runs crashed in ngspice with exit -11). A thin-oxide NMOS capacitor was not tried, because its gate current is 186 nA per 100 um2 at 1.2 V at fast_hot. 2 Mohm of rhigh between each pair collector and its cascode took its drop off the pair's VCE, which at slow_hot left 40 mV (collectors at 0.194 V, e at 0.154 V), so the pair saturated and the first stage no longer tripped at DC even with 8 mV forced. 100 fF of MIM on g with an eight times stronger sink still chattered in the -2 mV decoding at fast_hot (4 errors in the pattern bench of a ``signoff run signoff/wur.toml`` that was stopped before its end), and 300 fF with a 24 times stronger sink gave 2 errors. It also raised VTH by 0.03 mV to 0.15 mV. A Schmitt trigger on g with the same capacitor gave 0 errors in all fifteen decodings of ``signoff run signoff/wur.toml``, but ngspice stopped on a time step too small, at an npn13G2 of the pair, in 10 of the 80 offset runs and 3 of the 5 start-up runs. Current hysteresis, a copy of a quarter of the sink current switched into g while out is high, decoded the three cases tried (fast_hot at -2 mV, slow_cold and typical at +2 mV) without error but stopped the same way in ``make vth`` (fast_cold, 60 °C), with the first inverter at L 10 um in two of five decodings, and with a 20 fF capacitor on the switch's internal node as well in a start-up run. With half the sink current, out stayed high into the following bit at slow_cold (7 errors). The carrier issue therefore kept the gain stage that its sign-off runs measured. At the stop issue g took a 2 um by 2 um MIM to vss and m7a and m7b went to L 1.2 um, for the stop of finding 17, which it mends on the seed it was chosen on but not on every sample. In ``signoff run signoff/wur.toml`` at that issue the -2 mV decoding gave 28 errors at fast_hot (46 transitions against 18) and the no-force decoding 4 there, and every other corner and decoding gave 0. ``ripple_mv`` was 31.4 mV (slow_cold), 42.4 mV (slow_hot), 66.5 mV (typical), 116.9 mV (fast_cold) and 127.0 mV (fast_hot), and ``margin_mv`` 2.513, 0.758, 2.032, 2.683 and 1.290 mV. In two scratch runs of ``signoff sim signoff/wur.toml pattern --schematic`` a larger capacitor on g did worse. 3 um by 3 um gave 10 errors at fast_hot, 4 at fast_cold and 9 at slow_cold, and 8.2 um by 8.2 um gave 14 at slow_cold and 9 at slow_hot, where out fell up to 300 us late. The sink's excess over M6's idle current charges the capacitor, and with the +2 mV force at slow_cold that excess is small. A capacitor on g cannot replace hysteresis. The ripple on g is about the swing of g times the carrier period over g's fall time, so a capacitor that filters more also slows the falling edge. Hysteresis was tried once more on the mended stage, as a third sink device (W 0.15 um, L 2.4 um, gate on n) from g to out, which adds a sink equal to M7's while out is low. In the 120 offset runs of seed 231223 at 0 °C (20 us step) it stopped 15 runs at the falling trip, and 5 with a 10 um by 10 um PMOS capacitor on n as well, so no hysteresis is kept (``levelwake:miss:hysteresis_stop``). The convergence run of finding 4, repeated on the mended stage (``benches/study/wur_pattern_convergence.py``, 22 min on six cores), gave 0, 0 and 22 errors at fast_hot (none, +2 mV, -2 mV) and 0 elsewhere, and moved ``margin_mv`` to 1.890 mV (typical), 2.601 mV (slow_cold), 0.886 mV (slow_hot), 1.462 mV (fast_hot) and 2.805 mV (fast_cold), so it still does not converge. At the stop issue's second session the chatter was kept from out by a pulse filter, which is not hysteresis. The first inverter's NMOS now pulls gb down only through a limiter of two units from n (xmgf1 and xmgf2, W 2 um, L 8 um) into a 20 um by 20 um MIM on gb, and its PMOS pulls gb up at once. So g must stay high for about 5.5 us at fast_hot to 13 us at slow_cold before out rises (by hand: about 600 fF times the swing to the second inverter's threshold, over twice the unit current of the operating point, 35.8 nA at fast_hot and 12.5 nA at slow_cold), the 1 MHz chatter of g at rising edges does not reach out, and a falling edge is not delayed. A 20 fF MIM loads out. ``python -m levelwake.sizing wur --rst doc/sizing.rst`` on this netlist gives a decision delay of 20.1 us at slow_cold and 17.4 us at slow_hot (7.6 us and 8.2 us before) and ripple of 26.2 mV and 50.6 mV, and the area table 26,548 um2 with the MIM over the devices. In ``make signoff-wur`` (the run of this change, 14 min 48 s on eight cores) every decoding at every corner gave 0 errors, so ``wur:spec:pattern_errors/schematic`` is removed. ``ripple_mv`` was 31.4 mV (slow_cold), 41.9 mV (slow_hot), 65.9 mV (typical), 116.4 mV (fast_cold) and 128.5 mV (fast_hot), still not well below the gain stage's n VT, so ``levelwake:miss:carrier_ripple`` stays. ``margin_mv`` fell to 2.389, 0.665, 1.741, 2.568 and 0.838 mV in the same order (2.513, 0.758, 2.032, 2.683 and 1.290 mV before); the cause of the fall, largest at fast_hot, was not traced; out now rises on the margin ramp only once g has stayed high for the filter's time, and g chatters longest where the ripple is largest, which would make the figure err lower, but that was not checked. The least idle margin was 0.652 mV at slow_cold (0.734 mV before) with the 5 us offset bench, because the faster sweep of finding 17 lowers the falling trip; the 2.5 us bench's sweep is faster again, and in the clean-clone CI run of 7ebcc0d (six cores) the least idle margin was 0.598 mV at slow_cold, with the pattern figures above unchanged. The stretch row ``supply_current_stretch`` now misses: 0.530 uA at fast_hot over the word against 0.5 uA (0.465 uA before), because gb crosses the second inverter's threshold slowly and that inverter (W 0.5 um, L 0.5 um) draws crowbar current meanwhile. A second inverter of W 0.15 um and L 4 um brought the word's current at fast_hot back to 0.460 uA in a scratch decoding, but ``make vth`` then stopped on a time step too small at the typical corner, 27 °C, at 76 us, so it was not kept. Filter variants before this one, in scratch runs of the offset bench's 240 decks of seed 20261223 at a 5 us step: a limiter of two unit devices in series (about half a unit) with a 10 um MIM stopped 7 runs, one unit with a 14 um MIM 2, two units with a 20 um MIM 2, and that with the 20 fF load on out 1; that series limiter stopped 70 of 240 at the 20 us step. Two ripple cuts were tried first in scratch decodings of the pattern bench's decks (fast_hot with -2 mV, and four other corners): 300 kohm to 1.2 Mohm of rhigh between each collector and its cascode took the ripple at fast_hot from 127 mV to 70 mV, 46.5 mV, 35 mV and 22 mV, but 600 kohm left 4 errors and more took the pair's VCE so that out no longer rose at 1.2 Mohm; 50 fF or 100 fF of MIM on cd left 12 and 10 errors at fast_hot and gave 1 and 9 at slow_cold with +2 mV, where the falling edge came late. Hysteresis was tried once more, as a switched sink: out low sinks about 60 times the current of out high (M6 at W 1 um, L 4 um, the sink of two 0.15 um by 12 um devices, and a 3 um by 8 um unit switched by gb). In scratch offset runs of the first 30 decks of seed 20261223 at each temperature it stopped 9 and 22 runs at the 20 us step and 4 and 6 at 5 us, and its trips lay 0.43 mV to 0.51 mV apart at the input, so it is not kept (``levelwake:miss:hysteresis_stop``). The convergence run of finding 4 on the filter (``benches/study/wur_pattern_convergence.py --jobs 6``, 19 min 38 s) gave 0 errors in every decoding at every corner, as sign-off, and moved ``margin_mv`` by -0.002 mV (typical), -0.090 mV (slow_cold), +0.013 mV (slow_hot), -0.039 mV (fast_hot) and +0.227 mV (fast_cold, 2.568 to 2.795 mV), so only the fast_cold margin misses the 0.1 mV allowed (``levelwake:miss:pattern_convergence``). There is therefore no designed hysteresis at cd or at the input at any corner. The finding stands open as ``levelwake:miss:carrier_ripple`` and ``levelwake:miss:hysteresis_stop``.
   * - 15
     - A source at br moves bd through the shared Vbias.
     - The offset bench, which forces the probed difference itself; ``tests/test_offset.py``.
     - Exists for the offset and pattern benches. The offset bench's source at br is a servo that holds v(bd) - v(br) on the swept value, and the post script prints ``force_error_mv`` at the start of the sweep. ``tests/test_offset.py`` requires it within 0.05 mV at typical and slow_hot. The pattern bench forces a DC current at br solved from the noise run's transfer at 10 Hz and the first decoding's own idle difference, prints the difference it probed over the idle bits, and fails a decoding more than 0.1 mV off; at the carrier issue it probed +2.000 mV and -1.999 mV to -2.000 mV at every corner. The idle bench forces nothing.
   * - 16
     - Cf as an NMOS on e is in depletion.
     - ``carrier_equivalence`` at every corner.
     - Cf is MIM, so it has neither depletion nor channel resistance (see S5). ``carrier_equivalence`` passes on the schematic at every corner (see finding 3) and misses on the extracted netlist, 0.788 to 0.870 in the clean-clone CI run of bdc32e5 (``wur:spec:carrier_equivalence``, finding 21).

Held-out runs on the schematic
------------------------------

The review of the held-out runs ran the schematic with seeds and a word that CI does not use. Each finding is listed with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20

   * - No.
     - Finding
     - Covered by
     - Status
   * - 17
     - The pair stops ngspice in 5 of 240 held-out offset runs.
     - ``signoff sim signoff/wur.toml offset --samples 120 --seed 231223 --corner typical --at temp=0,60 --schematic``, run outside CI; ``benches/study/wur_pair_stop.py`` with ``tests/test_pair_stop.py`` in CI.
     - Mended on the schematic for the offset bench: three seeds that CI does not use finish 720 of 720 runs at its 2.5 us step (see the end of this row). The step was chosen on three stopped decks of the first two seeds; the third, 20261224, had not been used. The cause was the gain stage and not the pair. g carried only device capacitance, so when cd crossed M6's threshold the edges of g, gb and out fell inside one 20 us step. Newton's iteration of that step, started from the last point, diverged to node voltages of 1e6 V to 1e9 V on PSP devices (xmcd, xm6, xm4, xmb2 or xmcr), whose model in the kit has no voltage limiting. At that bias a square root in PSP's JUNCAP200 junction part took a negative argument from rounding, the solution went to NaN, and every smaller step started from that vector and failed. ngspice named xa1 only because its convergence test runs first. At the stop issue's second session the OSDI load code and the transient loop of ngspice were read in the imr/ngspice mirror of the search index (src/osdi/osdiload.c, src/spicelib/analysis/dctran.c; a version not pinned to ngspice-45): an OSDI device is evaluated at prev_solve, which is CKTrhsOld, while built-in devices predict from their state vectors after a rejected step, and the rejection cuts the step by 8 without restoring the vector. That fits the retries starting from NaN, but the installed ngspice-45 source was not read. The first invalid operation was found by trapping floating-point exceptions in all five stopped runs, with the decks unchanged and each stopping at its recorded time (scratch run, not kept). g now takes a 2 um by 2 um MIM to vss, and m7a and m7b are at L 1.2 um so that g still falls within a bit at slow_cold. On the 120 decks of seed 231223 at 0 °C, the block as built stopped 5 runs at the 20 us step, 1 at 10 us and 0 at 5 us. With the 2 um MIM it stopped 2 runs with the old sink and 0 with the new one, and 3 um, 4.5 um and 8.2 um MIMs stopped 0. A 5 us step in the benches alone was not kept, because the start-up bench then stopped at fast_hot after the supply dip. After the mend the command above finished 240 of 240 runs at the 20 us step. The mend was chosen on the decks of that seed, so that run does not test it blind. The offset's mean was 0.042 mV and 0.045 mV and its sigma 0.421 mV and 0.505 mV at 0 °C and 60 °C, with a worst \|mean\| + 3 sigma of 1.561 mV. ``make vth`` moved VTH to 3.1868 mV, 3.5032 mV and 3.8687 mV at 0, 27 and 60 °C (3.1780 mV, 3.4840 mV and 3.7719 mV before). The study deck holds sample 312230017 as ``signoff sim`` wrote it. It must stop at 19.342 ms on the block as built and reach 63 ms with the mend. The same command with seed 20261223, not used before, stopped 2 of 240 runs on the mended block, on xa1 as before: sample 612230007 at 0 °C at 11.248 ms and sample 612230009 at 60 °C at 14.783 ms (``levelwake:miss:pair_stop_seed``, removed at the second session below). Both stop again when run alone, and both reach 63 ms with a 3 um or 4.5 um MIM on g in single scratch runs. A larger capacitor was not taken, because 3 um raised the pattern errors at three corners (finding 14). The other 119 samples at each temperature gave a mean of -0.020 mV and -0.042 mV and a sigma of 0.419 mV and 0.516 mV. At the stop issue's second session the start-up bench held the step to 5 us, and the offset bench first held it to 5 us with a sweep up from 2 ms to 10 ms and back from 11 ms to 19 ms (it ran to 32 ms and 63 ms), at about the points of a run before. On the block as it stood (the 2 um MIM, no pulse filter) that bench stopped 0 of the 240 decks of seed 20261223 in a scratch run, where the 20 us bench had stopped 2. With the pulse filter of finding 14 the commands above at the 5 us step still stopped: seed 231223 1 of 240 runs (sample 312230095 at 0 °C, 6.400 ms) and seed 20261223 2 of 240 (samples 612230001 and 612230108 at 0 °C, 5.629 ms and 6.359 ms), all on xa1 near the rising trip. Those three decks finished at a 2.5 us step, so the offset bench now holds the step to 2.5 us and sweeps up from 2 ms to 7 ms and back from 8 ms to 13 ms, about 1.4 times the points of the 5 us bench. On the final netlist the command finished 240 of 240 runs with seed 231223, 240 of 240 with seed 20261223, and 240 of 240 with seed 20261224, which nothing had used before. Their means were 0.043 mV and 0.046 mV, -0.029 mV and -0.045 mV, and 0.050 mV and 0.062 mV, and their sigmas 0.420 mV and 0.505 mV, 0.431 mV and 0.515 mV, and 0.422 mV and 0.510 mV, at 0 °C and 60 °C in that order, a worst \|mean\| + 3 sigma of 1.592 mV. ``make vth`` moved VTH to 3.2608 mV, 3.5621 mV and 3.9147 mV at 0, 27 and 60 °C, about 0.07 mV higher than at the 30 ms sweep, by the block's delay over the faster sweep, and the falling trips of ``benches/wur_falling.csv`` fell by as much. In a scratch run with the filter the start-up bench at the 20 us step stopped two of its runs at fast_hot at 21.5 us, 11.5 us after the 10 us ramp, and finished every run at every corner at 5 us. The study run of ``benches/study/wur_pair_stop.py`` keeps its recorded deck at the 20 us step, as ``signoff sim`` wrote it at 9257d7c. At the layout issue, after the reference resistors were folded into 20 units of 39.4 um a side, the clean-clone CI run stopped two of the start-up runs at fast_hot at 20.5 us on xa1 at the 5 us step. The same deck finished at 2.5 us and at 1 us, so the start-up bench now holds the step to 2.5 us, and ``signoff sim signoff/wur.toml startup --schematic`` then finished every run at every corner (worst 541.3 us at slow_cold). The stopped runs were not trapped, so the node whose edge fell inside the step was not found.
   * - 18
     - CI's 40 fixed samples read the offset's sigma about 25 % low.
     - ``make mc N=500`` against the prediction.
     - Done outside CI (``doc/sizing_mc.rst``). ``make mc N=500`` at the offset issue (seed 500, schematic, typical corner, 42 min on five cores shared with other runs) finished 500 of 500 runs at each temperature. The offset's mean was 0.021 mV and 0.022 mV and its sigma 0.414 mV and 0.497 mV at 0 °C and 60 °C, against the prediction's 0.407 mV and 0.483 mV. Three standard errors of 500 samples are 0.039 mV and 0.047 mV on the sigma, so the prediction agrees at both temperatures, and \|mean\| + 3 sigma is 1.263 mV and 1.512 mV against 2 mV. The mean and sigma read from the runs equal ``signoff sim``'s own mean -+ 3 sigma of the same runs within 0.1 uV, which the command checks. CI's 40 fixed samples gave 1.128 mV at 60 °C in the clean-clone run of the stop issue's second session, under this run's 1.512 mV, so the row's margin is taken from this run.
   * - 19
     - Out chatters on the carrier ripple, also with the held-out word 0xAAECF795.
     - ``pattern_errors`` with its three decodings.
     - Mended on the schematic by the pulse filter; the ripple itself stays open (see finding 14). On the mended stage of finding 17 the held-out word gave 2 errors (no force) and 38 (-2 mV) at fast_hot and 0 in every other decoding and corner, in a scratch copy of the project with only the word changed (``signoff sim signoff/wur.toml pattern --schematic``). The sign-off word gave 4 and 28 there. On the pulse filter of finding 14 the same scratch run (a copy of 7ebcc0d with only the word changed, 6 min 34 s on six cores) gave 0 errors in all fifteen decodings, and ripple_mv of 31.4 mV (slow_cold) to 128.0 mV (fast_hot).
   * - 20
     - The simulation carrier is judged by formula only.
     - ``benches/study/wur_rf_reference.py``; settled transients at 2.4 GHz and on the simulation carrier.
     - Run once outside CI at the offset issue, and missed (``levelwake:miss:rf_reference``). The 2.4 GHz transient settles at 8.0976 mV (47.0 us to 47.5 us, reltol 1e-5, moving 0.0001 mV over 2 us), and reltol 1e-6 moved the 20 us figure by 0.005 mV. The same netlist on the simulation carrier at the pattern bench's 0.5 dB derating settles at 7.4953 mV. The carrier bench predicts 8.5572 mV and 7.9482 mV, so both carriers lie about 0.46 mV under their predictions, where 0.2 mV is allowed. The simulation carrier gives the smaller shift by 0.602 mV, so the pattern bench is conservative at this corner and its derating stays at 0.5 dB, about 0.36 dB more than the 0.140 dB at which the two carriers would agree. The figures, commands and run times are in ``benches/study/README.md`` and ``benches/study/wur_rf_reference.csv``, which ``tests/test_rf_reference.py`` reads.

The layout, extracted
---------------------

Findings 21 to 27 and 32 came from runs on the extracted netlist of the first layout and from a reading of the plan, the benches and the extraction logs. Findings 28 to 31 came from the review of the repair of finding 21. Finding 33 came from a check of the built GDS that each via lies inside both its metals. Every row of ``signoff/wur.toml`` is now judged on the extracted netlist, so the rows named below are measured there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20

   * - No.
     - Finding
     - Covered by
     - Status
   * - 21
     - The extracted input network makes the simulation carrier optimistic.
     - ``carrier_equivalence``, ``signal_margin`` and ``pattern_errors`` on the extracted netlist.
     - Measured, open (``wur:spec:carrier_equivalence``). The repair of bd's and rf's load is the next issue's.
   * - 22
     - The resistor bodies float in Magic's netlist, and the default solver is too slow there.
     - ``.option klu`` in every transient deck; ``benches/study/wur_klu.py`` with ``tests/test_klu.py``.
     - Done. See `KLU on the extracted netlist`_.
   * - 23
     - The extracted netlist loses selft = 0.
     - ``build/wur_extracted.spice`` from ``python -m levelwake.blocks.extracted`` (``tests/test_extracted.py``), signed off through ``extracted``; the log check of ``levelwake/ngspice.py`` (``tests/test_ngspice.py``) in every bench.
     - Done. Both netlists carry selft = 0 on all 181 npn13G2 instances.
   * - 24
     - KLU was compared where it makes no difference.
     - ``benches/study/wur_klu.py`` on the extracted netlist.
     - Done. Every figure agrees within its limit.
   * - 25
     - The margin window is timed from out.
     - ``margin_ramp`` in ``levelwake/bench/pattern.py`` (``tests/test_pattern.py``); ``pattern.g_to_out_us`` and ``pattern.margin_ramp_mv``.
     - Done. The window is the last carrier period that ends before g rises.
   * - 26
     - The CI budget would be met by fewer points.
     - The decodings keep their step and points; the two-core timing of a whole run.
     - Step and points unchanged. A clean-clone CI run of bdc32e5 on two cores took 85 min 44 s, over the 60 minutes (``levelwake:miss:ci_minutes``).
   * - 27
     - The emitter fault's sweep ends before its trip.
     - The emitter fault on the extracted netlist (``levelwake:fault:emitter_halved``).
     - Open, with the fault.
   * - 28
     - A 150 fF budget on bd is not enough.
     - bd at most 100 fF and rf at most 50 fF, printed by the carrier bench.
     - Open, with the input network's repair.
   * - 29
     - Swapping Cc's plates moves the load and does not remove it.
     - Cc as its own array; ``carrier_equivalence``.
     - Open, with the input network's repair.
   * - 30
     - Most of bd's load is in the HBT array.
     - The array's base tracks apart from each other and from e.
     - Open, with the input network's repair.
   * - 31
     - The threshold cannot give the hot corners 0.5 mV.
     - ``signal_margin`` and ``idle_margin`` at every corner and at the crossings.
     - Open, with the input network's repair.
   * - 32
     - Out is high from power-on, and after a return of the supply, until start-up has settled.
     - The README's out row and start-up paragraph; the ``startup`` row, whose settled state requires out low.
     - Documented.
   * - 33
     - The TopVia1 on each of the pair's collector trunks, ca and cb, stood 60 nm off both sides of its 0.3 um Metal5 trunk, which the kit's TV1.c enclosure check and signoff's DRC pass.
     - ``tests/test_wur_layout.py::test_cuts_on_metal`` on the block and its stand-in, with ``test_cuts_off_metal_found``; signoff's DRC, LVS and extraction (``make layout-wur``).
     - Mended. Every TopVia1 stands on a 0.62 um Metal5 island.

The idle margin now takes its falling trip from a run of the offset deck on the idle bench's own netlist and corner, at every nominal run, and no longer from a table of schematic runs (``benches/wur_idle.py``, ``tests/test_idle.py``).

Each row's worst figure on both netlists, and the figures that extraction moves, follow. The decision delay is the time from the carrier's start until out rises, with 2 mV forced against the signal and the -25 dBm carrier at its full open-circuit amplitude, from the sizing script's transients at the slow corners. Every row that the input network does not touch passes after extraction. The falling trips move by up to 0.13 mV (slow_cold), the offset's \|mean\| + 3 sigma by 0.27 mV, the decision delay at slow_hot from 17.7 us to 52.7 us, and the input reactance at 2.4 GHz from about -206j ohm to -77j ohm at typical. At slow_cold out falls about 97 us after the carrier stops on the extracted netlist (43 us on the schematic), past the next bit's sample, because cd carries 116 fF and the two collector filters 170 fF between them.

.. include:: extraction.rst

KLU on the extracted netlist
----------------------------

``benches/study/wur_klu.py`` reran the decks that signoff wrote in the clean-clone CI run of bdc32e5, on the extracted netlist, once as written (KLU) and once with the KLU card taken out, each on one core. Its table is ``benches/study/wur_klu.csv``. Every figure agrees within its limit: errors, wrong samples and transitions equal, trips, offset and probed difference within 0.05 mV, supply current within 0.5 % and ripple within 0.5 mV.

.. list-table::
   :header-rows: 1

   * - Case
     - Largest difference
     - Points, KLU / default
     - Time, KLU / default
   * - offset, typical, 0 °C, sample 1
     - 0.00001 mV (rising trip)
     - 5,618 / 5,620
     - 15 s / 43 s
   * - offset, typical, 60 °C, sample 1
     - 0.00002 mV (rising trip, offset)
     - 5,522 / 5,519
     - 18 s / 35 s
   * - -2 mV decoding, fast_hot
     - 0.002 mV (ripple); 17 errors in both
     - 58,839 / 58,839
     - 239 s / 619 s
   * - -2 mV decoding, fast_cold
     - 0.001 mV (ripple); 0 errors in both
     - 59,763 / 59,718
     - 209 s / 576 s

The margin run was not part of the comparison, because it stepped on an XSPICE clock that writes past a state vector in ngspice-45 on either solver (``benches/study/README.md``). It now holds its step to 62.5 ns under KLU, which reads within 0.02 mV of the clock on the default solver on the extracted netlist at typical (``levelwake:miss:margin_step`` for its convergence on the schematic).
