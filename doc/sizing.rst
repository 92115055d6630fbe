Sizing report
=============

The detector compares a driven and a replica array of npn13G2 units that share one emitter node, one NMOS tail and the emitter filter Cf. Their collectors pass through matched NMOS cascodes into a 7:8 PMOS mirror, so the first stage trips where the driven side carries k = 8/7 times the replica's current, at VTH = VT ln k of v(bd) - v(br). This report sizes the array and the mirror for the offset, checks the decision delay and the carrier ripple, and adds up the area.

You regenerate every figure here with ``python -m levelwake.sizing wur --rst doc/sizing.rst``, which runs the kit's models in ngspice, reads the kit's mismatch parameters from its model files and builds the primitives. Change the script, not this file.

The first plan's three MOS pairs (detector sinks, comparator input pair and load) needed 12,288 um2 of gate and, with the 96-unit array of about 134 um by 92 um, did not fit in 150 um by 150 um, so the shared-emitter detector with a 7:8 PMOS mirror replaced it.

Offset budget
-------------

The offset limit is 2 mV of |mean| + 3 sigma at 0, 27 and 60 degC. The prediction keeps 0.15 mV for the mean and 0.4 mV in hand, which leaves a sigma of 0.483 mV. The figures below are one sigma in uV, referred to v(bd) - v(br) at the typical corner, for the picked sizes (made by ``python -m levelwake.sizing wur --rst doc/sizing.rst``). The operating point is a 160 nA tail and a 20 nA reference branch.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 0 degC
     - 27 degC
     - 60 degC
     - Basis
   * - HBT pair
     - 372.2
     - 409.0
     - 453.9
     - 80 npn13G2 units a side, area sigma 0.1 a unit
   * - mirror threshold
     - 164.6
     - 164.0
     - 163.0
     - 7:8 of 1 x W 8 um, L 4 um, sigma Vth over n
   * - mirror current factor
     - 11.2
     - 12.3
     - 13.6
     - 7:8 of 1 x W 8 um, L 4 um, with width and length
   * - Rb x base current
     - 3.7
     - 4.0
     - 4.3
     - rhigh, 8 units of 0.5 x 21.25 um a side
   * - gain stage / first-stage gain
     - 5.1
     - 5.8
     - 6.8
     - M6 and its sink at cd, over gm r_out
   * - total (root sum of squares)
     - 407.2
     - 440.8
     - 482.6
     - 

- At 0 degC, |mean| + 3 sigma + the margin in hand is 1.771 mV against 2 mV: met. The largest contributor is the HBT pair.
- At 27 degC, |mean| + 3 sigma + the margin in hand is 1.873 mV against 2 mV: met. The largest contributor is the HBT pair.
- At 60 degC, |mean| + 3 sigma + the margin in hand is 1.998 mV against 2 mV: met. The largest contributor is the HBT pair.

The mirror's input-referred sigma is VT sqrt((gm/ID sigma_Vth)^2 + sigma_beta^2) for one unit, times sqrt(1/7 + 1/8) for the two groups. In weak inversion gm/ID = 1/(n VT), so the threshold part is sigma_Vth over n. gm/ID is read from the PMOS table at the unit's current density.

The tail adds nothing because it feeds the shared emitter e. A change of its current scales both collector currents alike, while the trip is set by their ratio IA / IB = k alone, so its mismatch and its drift move neither side against the other.

r_out at cd is bounded by hand from below. The mirror's output is 8 units of W 2 um, L 2 um (the shortest candidate) and the cascode is W 2 um, L 1 um, each at the driven side's current with its ro from an ngspice drain sweep. The cascode is taken as ro (1 + gm ro), as if the HBT collector were no better than the cascode's own ro. The clamp is left out, because it is a W 0.15 um, L 20 um diode at M6's gate voltage and carries about 1/500 of M6's current. The bound is 157 Mohm at 0 degC (mirror 405, cascode 257), 154 Mohm at 27 degC (mirror 445, cascode 236), 149 Mohm at 60 degC (mirror 488, cascode 214).

Array and mirror
----------------

Each candidate is an array of N units a side (64, 80 or 96) with a 7:8 mirror of a unit that the kit's PCell accepts. A mirror whose row is wider than 150 um is rejected. The area is the array's outline plus the mirror's, both built with the primitives (made by ``python -m levelwake.sizing wur --rst doc/sizing.rst``).

.. list-table::
   :header-rows: 1

   * - N
     - Mirror unit
     - Area (um2)
     - 0 degC (mV)
     - 27 degC (mV)
     - 60 degC (mV)
     - Met
   * - 64
     - W 2 L 2
     - 8,890
     - 2.401
     - 2.485
     - 2.592
     - no
   * - 64
     - W 4 L 2
     - 9,020
     - 2.142
     - 2.238
     - 2.360
     - no
   * - 64
     - W 2 L 4
     - 9,179
     - 2.105
     - 2.208
     - 2.335
     - no
   * - 64
     - W 8 L 2
     - 9,279
     - 1.984
     - 2.091
     - 2.225
     - no
   * - 64
     - W 4 L 4
     - 9,377
     - 1.974
     - 2.083
     - 2.218
     - no
   * - 64
     - W 10 L 2
     - 9,409
     - 1.950
     - 2.060
     - 2.196
     - no
   * - 64
     - W 8 L 4
     - 9,772
     - 1.893
     - 2.008
     - 2.150
     - no
   * - 64
     - W 10 L 4
     - 9,970
     - 1.875
     - 1.992
     - 2.135
     - no
   * - 80
     - W 2 L 2
     - 10,901
     - 2.315
     - 2.386
     - 2.476
     - no
   * - 80
     - W 4 L 2
     - 11,031
     - 2.041
     - 2.123
     - 2.227
     - no
   * - 80
     - W 2 L 4
     - 11,190
     - 2.002
     - 2.090
     - 2.200
     - no
   * - 80
     - W 8 L 2
     - 11,291
     - 1.871
     - 1.964
     - 2.080
     - no
   * - 80
     - W 4 L 4
     - 11,388
     - 1.860
     - 1.955
     - 2.073
     - no
   * - 80
     - W 10 L 2
     - 11,420
     - 1.833
     - 1.929
     - 2.049
     - no
   * - 80
     - W 8 L 4
     - 11,783
     - 1.771
     - 1.873
     - 1.998
     - yes
   * - 80
     - W 10 L 4
     - 11,981
     - 1.752
     - 1.855
     - 1.981
     - yes
   * - 96
     - W 2 L 2
     - 12,912
     - 2.255
     - 2.316
     - 2.394
     - no
   * - 96
     - W 4 L 2
     - 13,042
     - 1.969
     - 2.041
     - 2.133
     - no
   * - 96
     - W 2 L 4
     - 13,201
     - 1.928
     - 2.006
     - 2.104
     - no
   * - 96
     - W 8 L 2
     - 13,302
     - 1.790
     - 1.872
     - 1.976
     - yes
   * - 96
     - W 4 L 4
     - 13,399
     - 1.778
     - 1.862
     - 1.968
     - yes
   * - 96
     - W 10 L 2
     - 13,432
     - 1.750
     - 1.835
     - 1.942
     - yes
   * - 96
     - W 8 L 4
     - 13,794
     - 1.683
     - 1.774
     - 1.887
     - yes
   * - 96
     - W 10 L 4
     - 13,992
     - 1.662
     - 1.755
     - 1.869
     - yes

The pick is 80 npn13G2 units a side and a 7:8 mirror of W 8 um, L 4 um, the least layout area (11,783 um2 of array and mirror outline) among the candidates that meet the budget at every temperature.
The pick matches levelwake/blocks/wur.py (80 units a side, mirror unit W 8u L 4u).

Decision delay and ripple
-------------------------

The block netlist is simulated at slow_hot and slow_cold from a supply ramp of 0 V to vdd in 10 us, because the self-biased reference has a zero-current state and a bare operating point is unreliable. After 1 ms of settling, rf is driven from 50 ohm with a 1 MHz carrier of 35.6 mV open-circuit peak (-25 dBm available). An ideal source holds br at v(vb) less a value chosen from two settling runs, so that v(bd) - v(br) sits at -2 mV against the signal. The delay runs from the carrier's start to out crossing vdd/2. The ripple is the peak-to-peak of v(cd) less its one-period moving average over the five carrier periods before the trip (made by ``python -m levelwake.sizing wur --rst doc/sizing.rst``). The delay must stay within half of the 75 us at which a bit is sampled, and the ripple within half of n VT of the gain stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - v(bd) - v(br) (mV)
     - e (V)
     - Delay (us)
     - Limit (us)
     - Ripple (mV pp)
     - Limit (mV pp)
   * - slow_cold
     - -2.000
     - 0.180
     - 20.4
     - 37.5
     - 27.9
     - 14.4
   * - slow_hot
     - -2.000
     - 0.218
     - 17.7
     - 37.5
     - 55.1
     - 17.8

- At slow_cold the decision delay of 20.4 us sits well inside the 75 us at which a bit is sampled.
- AT SLOW_COLD THE CARRIER RIPPLE AT CD OF 27.9 MV PEAK TO PEAK IS NOT WELL BELOW n VT = 29 mV. The ripple falls in proportion to the collector filter capacitance, so each filter capacitor must grow from 2.4 pF to 4.7 pF (cap_cmim about 56 um square) at the present cascodes and tail.
- At slow_hot the decision delay of 17.7 us sits well inside the 75 us at which a bit is sampled.
- AT SLOW_HOT THE CARRIER RIPPLE AT CD OF 55.1 MV PEAK TO PEAK IS NOT WELL BELOW n VT = 36 mV. The ripple falls in proportion to the collector filter capacitance, so each filter capacitor must grow from 2.4 pF to 7.4 pF (cap_cmim about 70 um square) at the present cascodes and tail.

Area
----

The primitives are built at the sizes of levelwake/blocks/wur.py and their outlines are read from the built cells (made by ``python -m levelwake.sizing wur --rst doc/sizing.rst``). The coupling capacitors Cc and Cc' are counted by the outline of their cap_pair array (guard None), and every other MIM by its plate in the block netlist build/wur.spice. The bias and comparator MOS devices of tests/cases/wur_reference.spice are counted by gate area times an overhead for diffusion, contacts and spacing. Note that MIM can sit over the devices.

.. list-table::
   :header-rows: 1

   * - Item
     - Basis
     - Area (um2)
   * - wur_pair
     - 133.9 x 77.3 um outline
     - 10,350
   * - wur_mirror
     - 98.9 x 14.5 um outline
     - 1,433
   * - wur_rb
     - 20.2 x 31.1 um outline
     - 628
   * - wur_rref
     - 36.5 x 49.2 um outline
     - 1,798
   * - bias and comparator MOS
     - 537 um2 of gate x 4
     - 2,150
   * - cascode-bias rhigh
     - 150 um2 drawn x 4
     - 600
   * - Qb
     - 1 npn13G2 unit at the array's pitch
     - 53
   * - routing allowance
     - 25% of the devices
     - 4,253
   * - device level, total
     - 
     - 21,266
   * - Cc and Cc', cap_pair
     - 32 units of 12.9 um, 125.8 x 71.7 um outline
     - 9,018
   * - cf
     - 73 x 73 um plate, 7.99 pF
     - 5,329
   * - cxd
     - 25 x 64 um plate, 2.40 pF
     - 1,600
   * - cxr
     - 25 x 64 um plate, 2.40 pF
     - 1,600
   * - cg
     - 2 x 2 um plate, 0.01 pF
     - 4
   * - cgb
     - 10 x 40 um plate, 0.60 pF
     - 400
   * - cout
     - 3.7 x 3.7 um plate, 0.02 pF
     - 14
   * - MIM, total
     - 
     - 17,965
   * - block, MIM over the devices
     - 
     - 21,266
   * - block, MIM beside the devices
     - 
     - 39,232

With the MIM capacitors over the devices the block needs 21,266 um2 and fits in 22,500 um2. Beside the devices it would need 39,232 um2 and does not fit. The longest side of any primitive is 133.9 um, which fits in 150 um.

Extrapolation
-------------

The npn13G2 units run at 0.36 V to 0.63 V of VBE between 0.2 nA and 40 nA a unit over the corners, below the 0.65 V to 0.96 V for which the kit states its model. The mismatch, the current gain and the rectification of the detector are therefore extrapolated from the model.

npn13G2 unit
------------

One npn13G2 with Nx = 1, collector at half the supply, swept in its base voltage (made by ``python -m levelwake.sizing wur --rst doc/sizing.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - IC (nA)
     - VBE (mV)
     - gm (nS)
     - IB (pA)
     - beta
   * - typical
     - 0.2
     - 439.8
     - 7.42
     - 1.449
     - 138
   * - typical
     - 0.4
     - 458.2
     - 15.22
     - 2.115
     - 189
   * - typical
     - 1
     - 482.5
     - 37.70
     - 3.742
     - 267
   * - typical
     - 2
     - 500.9
     - 74.43
     - 6.084
     - 329
   * - typical
     - 40
     - 580.2
     - 1530.35
     - 73.868
     - 542
   * - slow_cold
     - 0.2
     - 505.9
     - 8.18
     - 2.021
     - 99
   * - slow_cold
     - 0.4
     - 522.5
     - 16.63
     - 2.860
     - 140
   * - slow_cold
     - 1
     - 544.5
     - 41.64
     - 5.006
     - 200
   * - slow_cold
     - 2
     - 561.2
     - 86.37
     - 8.197
     - 244
   * - slow_cold
     - 40
     - 633.0
     - 1636.01
     - 105.058
     - 381
   * - slow_hot
     - 0.2
     - 375.5
     - 6.74
     - 1.895
     - 106
   * - slow_hot
     - 0.4
     - 396.0
     - 13.72
     - 3.071
     - 130
   * - slow_hot
     - 1
     - 423.2
     - 34.22
     - 6.091
     - 164
   * - slow_hot
     - 2
     - 443.6
     - 67.36
     - 10.601
     - 189
   * - slow_hot
     - 40
     - 532.1
     - 1371.32
     - 149.755
     - 267
   * - fast_hot
     - 0.2
     - 359.7
     - 6.68
     - 0.842
     - 238
   * - fast_hot
     - 0.4
     - 380.3
     - 13.60
     - 1.392
     - 287
   * - fast_hot
     - 1
     - 407.4
     - 33.92
     - 2.653
     - 377
   * - fast_hot
     - 2
     - 427.9
     - 66.76
     - 4.384
     - 456
   * - fast_hot
     - 40
     - 516.4
     - 1359.29
     - 50.403
     - 794
   * - fast_cold
     - 0.2
     - 493.1
     - 8.45
     - 1.192
     - 168
   * - fast_cold
     - 0.4
     - 509.7
     - 16.48
     - 1.584
     - 253
   * - fast_cold
     - 1
     - 531.7
     - 41.25
     - 2.477
     - 404
   * - fast_cold
     - 2
     - 548.4
     - 83.89
     - 3.695
     - 541
   * - fast_cold
     - 40
     - 620.2
     - 1689.85
     - 35.720
     - 1120
   * - typical_0c
     - 0.2
     - 498.6
     - 8.26
     - 1.538
     - 130
   * - typical_0c
     - 0.4
     - 515.3
     - 16.79
     - 2.099
     - 191
   * - typical_0c
     - 1
     - 537.3
     - 42.03
     - 3.464
     - 289
   * - typical_0c
     - 2
     - 553.9
     - 82.00
     - 5.423
     - 369
   * - typical_0c
     - 40
     - 625.7
     - 1651.60
     - 61.751
     - 648
   * - typical_60c
     - 0.2
     - 366.6
     - 6.72
     - 1.274
     - 157
   * - typical_60c
     - 0.4
     - 387.1
     - 13.67
     - 2.060
     - 194
   * - typical_60c
     - 1
     - 414.2
     - 34.11
     - 3.982
     - 251
   * - typical_60c
     - 2
     - 434.7
     - 67.14
     - 6.755
     - 296
   * - typical_60c
     - 40
     - 523.2
     - 1366.86
     - 87.600
     - 457

gm/ID
-----

gm/ID of each device, 2 um wide and swept in its gate with the drain at half the supply, at the typical corner and three current densities from weak to strong inversion (made by ``python -m levelwake.sizing wur --rst doc/sizing.rst``).

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - 1 nA/um
     - 100 nA/um
     - 1 uA/um
   * - sg13_lv_nmos
     - 1
     - 31.4
     - 28.6
     - 17.9
   * - sg13_lv_nmos
     - 2
     - 31.6
     - 26.4
     - 14.5
   * - sg13_lv_nmos
     - 4
     - 31.7
     - 23.3
     - 11.3
   * - sg13_lv_nmos
     - 8
     - 31.6
     - 19.6
     - 8.7
   * - sg13_lv_pmos
     - 1
     - 31.6
     - 24.0
     - 11.5
   * - sg13_lv_pmos
     - 2
     - 31.8
     - 20.2
     - 8.7
   * - sg13_lv_pmos
     - 4
     - 31.7
     - 16.3
     - 6.3
   * - sg13_lv_pmos
     - 8
     - 31.2
     - 12.7
     - 4.4

.. include:: sizing_mc.rst
