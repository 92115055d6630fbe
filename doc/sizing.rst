Sizing report
=============

This report is written by ``python -m levelwake.sizing wur --rst doc/sizing.rst``, which runs the kit's models in ngspice and reads the kit's mismatch parameters from its model files. Change the script, not this file.

Offset budget
-------------

The offset limit is 2 mV of |mean| + 3 sigma. The prediction keeps 0.15 mV for the mean and 0.4 mV in hand for the uncertainty of a 40-sample Monte Carlo, which leaves a sigma of 0.483 mV. Every contributor other than the HBT pair is sized for an equal part of 0.15 mV. Each figure is one sigma, in uV, referred to det - ref at the typical corner.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 0 degC
     - 27 degC
     - 60 degC
     - Size or basis
   * - HBT pair
     - 339.7
     - 373.3
     - 414.4
     - 96 npn13G2 units a side, 0.1 area sigma each
   * - sink mirror
     - 100.1
     - 100.0
     - 99.6
     - 32 x W 8 um, L 8 um, the largest searched, still over its share
   * - comparator input pair
     - 68.9
     - 69.0
     - 69.0
     - 32 x W 8 um, L 8 um
   * - comparator load
     - 120.1
     - 120.9
     - 122.0
     - 32 x W 8 um, L 8 um, the largest searched, still over its share
   * - base resistors x base current
     - 1.0
     - 1.0
     - 0.9
     - rhigh, 500 kohm of 38 units a side
   * - base-current mismatch
     - 0.3
     - 0.3
     - 0.3
     - the kit draws no beta mismatch, so only the sink mismatch moves the base current
   * - total (root sum of squares)
     - 380.3
     - 410.8
     - 448.7
     - 

- At 0 degC, |mean| + 3 sigma + the margin in hand is 1.691 mV against 2 mV: met. The largest contributor is the HBT pair.
- At 27 degC, |mean| + 3 sigma + the margin in hand is 1.782 mV against 2 mV: met. The largest contributor is the HBT pair.
- At 60 degC, |mean| + 3 sigma + the margin in hand is 1.896 mV against 2 mV: met. The largest contributor is the HBT pair.

The script picks 96 npn13G2 units a side, the fewest of 48, 64, 80, 96 that meets the limit at every temperature with the MOS sizes in the table, and the MOS pairs take 12,288 um2 of gate between them. The sink mirror and the comparator load stay over their share even at the largest size searched. At tens of nA a device stays in weak inversion for any channel up to the kit's 10 um, so its threshold mismatch reaches the output through a gm/ID near its ceiling, and only a longer stacked channel or source degeneration can lower it.

Extrapolation
-------------

The npn13G2 units run at 360 mV to 561 mV of VBE between 0.2 nA and 2 nA a unit over the corners, below the 0.65 V to 0.96 V for which the kit states its model. The mismatch, the current gain and the rectification of the detector are therefore extrapolated from the model.

npn13G2 unit
------------

One npn13G2 with Nx = 1, collector at half the supply, swept in its base voltage.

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

gm/ID
-----

gm/ID of each device, 2 um wide and swept in its gate with the drain at half the supply, at the typical corner and three current densities from weak to strong inversion.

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
