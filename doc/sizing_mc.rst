Monte Carlo of the pair
-----------------------

This section is written by ``python -m levelwake.sizing mc --samples 500 --rst doc/sizing_mc.rst``. It runs ``signoff sim`` on the extracted ``hbt_abba2`` (8 npn13G2 units a side) with the bench ``benches/pair_offset.sp`` at the typical corner, and compares the sigma of the base-emitter voltage difference with the prediction VT 0.1 sqrt(2/8).

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean (mV)
     - Sigma (mV)
     - Standard error of sigma (mV)
     - Prediction (mV)
     - Agrees
   * - 500
     - -0.003
     - 1.394
     - 0.044
     - 1.293
     - yes, within 3 standard errors

Monte Carlo of the block's offset
---------------------------------

The same command runs the offset bench of wur (``benches/wur_offset.sp``) on the schematic at the typical corner with ``signoff sim signoff/wur.toml offset --seed 500 --schematic`` at each temperature, and reads ``offset_mv`` (the rising trip less VTH(T)) from every run. The prediction is the root sum of squares of the sizing script's contributors above, and the mean is held to the part of the budget kept for it. Mean and sigma are given with 3 standard errors of the sample count, and each agrees when the prediction lies within that interval. A run that stops fails the comparison.

.. list-table::
   :header-rows: 1

   * - Temperature (degC)
     - Runs finished
     - Mean (mV)
     - Mean kept (mV)
     - Mean agrees
     - Sigma (mV)
     - Prediction (mV)
     - Sigma agrees
     - abs(mean) + 3 sigma (mV)
   * - 0
     - 500 of 500
     - 0.021 +- 0.056
     - 0.15
     - yes
     - 0.414 +- 0.039
     - 0.407
     - yes
     - 1.263
   * - 60
     - 500 of 500
     - 0.022 +- 0.067
     - 0.15
     - yes
     - 0.497 +- 0.047
     - 0.483
     - yes
     - 1.512
