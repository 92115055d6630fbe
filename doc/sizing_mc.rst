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
