.. Written by benches/study/wur_extraction.py from the clean-clone CI run of bdc32e5 (extracted netlist) and signoff sim signoff/wur.toml offset startup noise idle pattern sensitivity carrier --schematic on the same commit (schematic).

Schematic and extracted netlist
-------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - supply_current
     - at most 1.5 uA
     - 0.5346 uA (fast_hot)
     - 0.5401 uA (fast_hot)
   * - supply_current_idle
     - at most 1.5 uA
     - 0.4412 uA (fast_hot)
     - 0.441 uA (fast_hot)
   * - pattern_errors
     - 0 to 0
     - 0 (fast_cold)
     - 17 (fast_hot)
   * - offset
     - -2 to 2 mV
     - 1.207 mV (typical temp=60, 3sigma of 40 samples)
     - 1.478 mV (typical temp=60, 3sigma of 40 samples)
   * - no_toggle
     - 0 to 0
     - 0 (fast_cold)
     - 0 (fast_cold)
   * - no_toggle_mismatch
     - 0 to 0
     - 0 (fast_hot sample 1)
     - 0 (fast_hot sample 1)
   * - core_width
     - at most 150 um
     - not run
     - 150 um (the bounding box of wur)
   * - core_height
     - at most 150 um
     - not run
     - 150 um (the bounding box of wur)
   * - signal_margin
     - at least 0 mV
     - 0.6468 mV (slow_hot)
     - -1.089 mV (fast_hot)
   * - idle_margin
     - at least 0 mV
     - 0.6111 mV (slow_cold)
     - 0.5205 mV (slow_cold)
   * - carrier_equivalence
     - at least 1
     - 1.057 (slow_cold)
     - 0.7882 (slow_hot)
   * - noise_model
     - 0.8 to 1.25
     - 0.9953 (slow_hot)
     - 0.9958 (typical)
   * - startup
     - at most 1000 us
     - 541.3 us (slow_cold)
     - 576 us (slow_cold)
   * - sensitivity_29dbm
     - 0 to 0
     - 17 (fast_hot)
     - 17 (fast_hot)
   * - supply_current_stretch
     - at most 0.5 uA
     - 0.5346 uA (fast_hot)
     - 0.5401 uA (fast_hot)

.. list-table::
   :header-rows: 1

   * - Figure
     - Netlist
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - fast_cold
   * - falling trip (mV)
     - schematic
     - 3.409
     - 2.964
     - 3.703
     - 3.895
     - 3.171
   * - falling trip (mV)
     - extracted
     - 3.358
     - 2.837
     - 3.617
     - 3.885
     - 3.156
   * - signal margin (mV)
     - schematic
     - 1.589
     - 2.440
     - 0.647
     - 0.797
     - 2.385
   * - signal margin (mV)
     - extracted
     - -0.137
     - 0.557
     - -0.955
     - -1.089
     - 0.532
   * - delay from g to out (us)
     - schematic
     - 8.835
     - 13.003
     - 9.912
     - 30.980
     - 8.288
   * - delay from g to out (us)
     - extracted
     - 9.940
     - 13.829
     - 12.025
     - 7.647
     - 8.161
   * - ripple at cd (mV)
     - schematic
     - 66.546
     - 31.916
     - 43.349
     - 133.440
     - 115.662
   * - ripple at cd (mV)
     - extracted
     - 27.607
     - 13.949
     - 18.885
     - 57.448
     - 41.422
   * - errors, worst decoding
     - schematic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - errors, worst decoding
     - extracted
     - 0
     - 9
     - 17
     - 17
     - 0
   * - carrier ratio
     - schematic
     - 1.091
     - 1.057
     - 1.064
     - 1.152
     - 1.129
   * - carrier ratio
     - extracted
     - 0.820
     - 0.788
     - 0.788
     - 0.870
     - 0.860
   * - input resistance at 2.4 GHz (ohm)
     - schematic
     - 1.201
     - 1.179
     - 1.248
     - 1.369
     - 1.271
   * - input resistance at 2.4 GHz (ohm)
     - extracted
     - 0.142
     - 0.159
     - 0.169
     - 0.140
     - 0.130
   * - input reactance at 2.4 GHz (ohm)
     - schematic
     - -206.194
     - -182.448
     - -182.651
     - -236.323
     - -235.963
   * - input reactance at 2.4 GHz (ohm)
     - extracted
     - -77.133
     - -73.309
     - -73.328
     - -81.371
     - -81.348
   * - decision delay (us)
     - schematic
     - 
     - 20.4
     - 17.7
     - 
     - 
   * - decision delay (us)
     - extracted
     - 
     - 33.6
     - 52.7
     - 
     - 
