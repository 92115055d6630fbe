Crossings of wur
================

The crossings pair each process corner of the specification with the supply, temperature or passives of another. Every row with a figure is simulated once at each crossing on the schematic, with no mismatch, and judged against its limits in ``signoff/wur.limits.toml``. The offset row takes the nominal trip. A crossing that stops the block or misses a row must be kept as a corner of ``signoff/wur.toml`` or listed in ``signoff/pending``.

This file is written by ``python benches/study/wur_crossings.py --read`` from the runs of ``python benches/study/wur_crossings.py``, which made one ``signoff sim`` of each bench at each crossing (``taskset -c 0-4 signoff sim signoff/wur_crossings.toml BENCH --corner CROSSING --schematic --samples 0 -j 1 --out build/crossings/CROSSING/BENCH``). It was run on commit 44823dd1a95e with uncommitted changes to benches/wur_idle.py, levelwake/bench/idle.py, tests/test_idle.py, on ``build/wur.spice`` with sha256 ``1b850edcdbffa90dffb345692917af29be844f1479b194badb007a0907dd94db``, of which every run simulated signoff's copy without its comments, sha256 ``7cc59dcff5ac676f08683167f68099a49f94bf6207116572cf370c1b9867b881``. Do not edit it by hand. You can write it again from the kept runs in ``build/crossings`` with ``--read``.

Rows that are not judged here: no_toggle_mismatch (the figure of no_toggle in mismatch samples, and a crossing runs no mismatch), core_width (the block has no layout yet), core_height (the block has no layout yet), and every stretch row, so the sensitivity bench is not run.

Crossings
---------

==============  ===  =============  =======  ================
Crossing        MOS  RES, CAP, HBT  vdd (V)  Temperature (°C)
==============  ===  =============  =======  ================
slow_cold_1v32  ss   wcs            1.32     0
fast_hot_1v08   ff   bcs            1.08     60
typical_0c      tt   typ            1.2      0
typical_60c     tt   typ            1.2      60
sf              sf   typ            1.2      27
fs              fs   typ            1.2      27
slow_bcs_cold   ss   bcs            1.08     0
slow_bcs_hot    ss   bcs            1.08     60
fast_wcs_cold   ff   wcs            1.32     0
fast_wcs_hot    ff   wcs            1.32     60
==============  ===  =============  =======  ================

Figures
-------

A figure that is missing marks a run that stopped or left no reading, listed under Misses and stops.

==============  ===================  =================  ========  ===============  =======
Crossing        Row                  Figure             Value     Limit            Verdict
==============  ===================  =================  ========  ===============  =======
slow_cold_1v32  supply_current       pattern.idd_ua     0.25911   at most 1.5 uA   met
slow_cold_1v32  supply_current_idle  idle.idd_ua        0.15973   at most 1.5 uA   met
slow_cold_1v32  pattern_errors       pattern.errors     0         0                met
slow_cold_1v32  no_toggle            idle.toggles       0         0                met
slow_cold_1v32  signal_margin        pattern.margin_mv  2.1246    at least 0 mV    met
slow_cold_1v32  idle_margin          idle.margin_mv     0.61418   at least 0 mV    met
slow_cold_1v32  carrier_equivalence  carrier.ratio      1.0499    at least 1       met
slow_cold_1v32  noise_model          noise.ratio        1.0048    0.8 to 1.25      met
slow_cold_1v32  startup              startup.settle_us  539.06    at most 1000 us  met
slow_cold_1v32  offset               offset.offset_mv   0.01955   -2 to 2 mV       met
fast_hot_1v08   supply_current       pattern.idd_ua     0.4565    at most 1.5 uA   met
fast_hot_1v08   supply_current_idle  idle.idd_ua        0.41233   at most 1.5 uA   met
fast_hot_1v08   pattern_errors       pattern.errors     0         0                met
fast_hot_1v08   no_toggle            idle.toggles       0         0                met
fast_hot_1v08   signal_margin        pattern.margin_mv  0.95398   at least 0 mV    met
fast_hot_1v08   idle_margin          idle.margin_mv     1.4647    at least 0 mV    met
fast_hot_1v08   carrier_equivalence  carrier.ratio      1.1219    at least 1       met
fast_hot_1v08   noise_model          noise.ratio        1.0083    0.8 to 1.25      met
fast_hot_1v08   startup              startup.settle_us  196.04    at most 1000 us  met
fast_hot_1v08   offset               offset.offset_mv   0.0422    -2 to 2 mV       met
typical_0c      supply_current       pattern.idd_ua     0.26387   at most 1.5 uA   met
typical_0c      supply_current_idle  idle.idd_ua        0.20174   at most 1.5 uA   met
typical_0c      pattern_errors       pattern.errors     0         0                met
typical_0c      no_toggle            idle.toggles       0         0                met
typical_0c      signal_margin        pattern.margin_mv  3.0963    at least 0 mV    met
typical_0c      idle_margin          idle.margin_mv     0.69711   at least 0 mV    met
typical_0c      carrier_equivalence  carrier.ratio      1.0729    at least 1       met
typical_0c      noise_model          noise.ratio        1.0031    0.8 to 1.25      met
typical_0c      startup              startup.settle_us  396.88    at most 1000 us  met
typical_0c      offset               offset.offset_mv   -4e-05    -2 to 2 mV       met
typical_60c     supply_current       pattern.idd_ua     0.35378   at most 1.5 uA   met
typical_60c     supply_current_idle  idle.idd_ua        0.2992    at most 1.5 uA   met
typical_60c     pattern_errors       pattern.errors     0         0                met
typical_60c     no_toggle            idle.toggles       0         0                met
typical_60c     signal_margin        pattern.margin_mv  0.97036   at least 0 mV    met
typical_60c     idle_margin          idle.margin_mv     1.3903    at least 0 mV    met
typical_60c     carrier_equivalence  carrier.ratio      1.0817    at least 1       met
typical_60c     noise_model          noise.ratio        1.0035    0.8 to 1.25      met
typical_60c     startup              startup.settle_us  297.36    at most 1000 us  met
typical_60c     offset               offset.offset_mv   -4e-05    -2 to 2 mV       met
sf              supply_current       pattern.idd_ua     0.29933   at most 1.5 uA   met
sf              supply_current_idle  idle.idd_ua        0.23964   at most 1.5 uA   met
sf              pattern_errors       pattern.errors     0         0                met
sf              no_toggle            idle.toggles       0         0                met
sf              signal_margin        pattern.margin_mv  2.0086    at least 0 mV    met
sf              idle_margin          idle.margin_mv     0.96213   at least 0 mV    met
sf              carrier_equivalence  carrier.ratio      1.0764    at least 1       met
sf              noise_model          noise.ratio        1.0027    0.8 to 1.25      met
sf              startup              startup.settle_us  347.04    at most 1000 us  met
sf              offset               offset.offset_mv   -0.07017  -2 to 2 mV       met
fs              supply_current       pattern.idd_ua     0.30289   at most 1.5 uA   met
fs              supply_current_idle  idle.idd_ua        0.24338   at most 1.5 uA   met
fs              pattern_errors       pattern.errors     0         0                met
fs              no_toggle            idle.toggles       0         0                met
fs              signal_margin        pattern.margin_mv  1.845     at least 0 mV    met
fs              idle_margin          idle.margin_mv     1.0373    at least 0 mV    met
fs              carrier_equivalence  carrier.ratio      1.0768    at least 1       met
fs              noise_model          noise.ratio        1.0025    0.8 to 1.25      met
fs              startup              startup.settle_us  337.24    at most 1000 us  met
fs              offset               offset.offset_mv   0.03787   -2 to 2 mV       met
slow_bcs_cold   supply_current       pattern.idd_ua     0.26672   at most 1.5 uA   met
slow_bcs_cold   supply_current_idle  idle.idd_ua        0.25113   at most 1.5 uA   met
slow_bcs_cold   pattern_errors       pattern.errors     0         0                met
slow_bcs_cold   no_toggle            idle.toggles       0         0                met
slow_bcs_cold   signal_margin        pattern.margin_mv  3.0631    at least 0 mV    met
slow_bcs_cold   idle_margin          idle.margin_mv     0.64019   at least 0 mV    met
slow_bcs_cold   carrier_equivalence  carrier.ratio      1.1012    at least 1       met
slow_bcs_cold   noise_model          noise.ratio        1.002     0.8 to 1.25      met
slow_bcs_cold   startup              startup.settle_us  281.97    at most 1000 us  met
slow_bcs_cold   offset               offset.offset_mv   -0.02456  -2 to 2 mV       met
slow_bcs_hot    supply_current       pattern.idd_ua     0.38832   at most 1.5 uA   met
slow_bcs_hot    supply_current_idle  idle.idd_ua        0.37224   at most 1.5 uA   met
slow_bcs_hot    pattern_errors       pattern.errors     0         0                met
slow_bcs_hot    no_toggle            idle.toggles       0         0                met
slow_bcs_hot    signal_margin        pattern.margin_mv  0.59582   at least 0 mV    met
slow_bcs_hot    idle_margin          idle.margin_mv     1.3429    at least 0 mV    met
slow_bcs_hot    carrier_equivalence  carrier.ratio      1.1168    at least 1       met
slow_bcs_hot    noise_model          noise.ratio        1.0058    0.8 to 1.25      met
slow_bcs_hot    startup              startup.settle_us  212.62    at most 1000 us  met
slow_bcs_hot    offset               offset.offset_mv   -0.02877  -2 to 2 mV       met
fast_wcs_cold   supply_current       pattern.idd_ua     0.38351   at most 1.5 uA   met
fast_wcs_cold   supply_current_idle  idle.idd_ua        0.17586   at most 1.5 uA   met
fast_wcs_cold   pattern_errors       pattern.errors     0         0                met
fast_wcs_cold   no_toggle            idle.toggles       0         0                met
fast_wcs_cold   signal_margin        pattern.margin_mv  2.2673    at least 0 mV    met
fast_wcs_cold   idle_margin          idle.margin_mv     0.78194   at least 0 mV    met
fast_wcs_cold   carrier_equivalence  carrier.ratio      1.0511    at least 1       met
fast_wcs_cold   noise_model          noise.ratio        1.0052    0.8 to 1.25      met
fast_wcs_cold   startup              startup.settle_us  490.49    at most 1000 us  met
fast_wcs_cold   offset               offset.offset_mv   0.02862   -2 to 2 mV       met
fast_wcs_hot    supply_current       pattern.idd_ua     0.43031   at most 1.5 uA   met
fast_wcs_hot    supply_current_idle  idle.idd_ua        0.27567   at most 1.5 uA   met
fast_wcs_hot    pattern_errors       pattern.errors     0         0                met
fast_wcs_hot    no_toggle            idle.toggles       0         0                met
fast_wcs_hot    signal_margin        pattern.margin_mv  0.85909   at least 0 mV    met
fast_wcs_hot    idle_margin          idle.margin_mv     1.4686    at least 0 mV    met
fast_wcs_hot    carrier_equivalence  carrier.ratio      1.0574    at least 1       met
fast_wcs_hot    noise_model          noise.ratio        1.005     0.8 to 1.25      met
fast_wcs_hot    startup              startup.settle_us  361.04    at most 1000 us  met
fast_wcs_hot    offset               offset.offset_mv   0.04691   -2 to 2 mV       met
==============  ===================  =================  ========  ===============  =======

The figure nearest its limit in each row:

===================  ==============  ========  ===============
Row                  Crossing        Value     Limit
===================  ==============  ========  ===============
supply_current       fast_hot_1v08   0.4565    at most 1.5 uA
supply_current_idle  fast_hot_1v08   0.41233   at most 1.5 uA
pattern_errors       slow_cold_1v32  0         0
no_toggle            slow_cold_1v32  0         0
signal_margin        slow_bcs_hot    0.59582   at least 0 mV
idle_margin          slow_cold_1v32  0.61418   at least 0 mV
carrier_equivalence  slow_cold_1v32  1.0499    at least 1
noise_model          slow_bcs_cold   1.002     0.8 to 1.25
startup              slow_cold_1v32  539.06    at most 1000 us
offset               sf              -0.07017  -2 to 2 mV
===================  ==============  ========  ===============

Misses and stops
----------------

Every figure that was read met its row.

No run stopped, and every figure was read.

Run times
---------

Each run is one ``signoff sim`` on one core of cores 0-4, with up to 5 at a time, so the times include waiting for shared cores. The runs took 18 min from the first start to the last end.

==============  ===========  ========  =========  ===========  ==========  ===========
Crossing        pattern (s)  idle (s)  noise (s)  startup (s)  offset (s)  carrier (s)
==============  ===========  ========  =========  ===========  ==========  ===========
slow_cold_1v32  350          39        37         52           16          2
fast_hot_1v08   504          42        37         52           15          3
typical_0c      379          48        38         51           16          2
typical_60c     393          46        37         55           16          2
sf              382          45        39         53           18          4
fs              346          41        39         53           17          3
slow_bcs_cold   377          40        36         52           16          2
slow_bcs_hot    410          37        36         54           15          2
fast_wcs_cold   323          39        39         58           15          2
fast_wcs_hot    332          35        36         57           14          3
==============  ===========  ========  =========  ===========  ==========  ===========
