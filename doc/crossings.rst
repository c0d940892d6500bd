Corner crossings
================

The locked corners pair slow transistors with cold, low supplies and wcs
passives, and fast transistors with hot, high supplies and bcs passives. The
specification's ranges allow other pairings, so the shortest bench of each
block is run once at five crossings outside CI with ``make crossings``
(benches/crossings.sh, configurations crossings/tarseq.toml and
crossings/msb_sources.toml). Every row of the locked configuration is printed
at each crossing, and nothing there gates CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - AVDD, DVDD
     - Passives
   * - fast_hot_low
     - ff
     - 125 C
     - 3.0 V, 1.08 V
     - bcs
   * - slow_cold_high
     - ss
     - −40 C
     - 3.6 V, 1.32 V
     - wcs
   * - slow_bcs
     - ss
     - −40 C
     - 3.0 V, 1.08 V
     - bcs
   * - fast_wcs
     - ff
     - 125 C
     - 3.6 V, 1.32 V
     - wcs
   * - slow_hot_wcs
     - ss
     - 125 C
     - 3.0 V, 1.08 V
     - wcs

slow_hot_wcs is the slowest output pole of review case R10 (449 Ω and
1.1 pF). The blocks and their shortest benches are: the bias, switches, LSB
array and loads in full_scale and output_resistance (the latter at AVDD 3.0 V,
as its row asks), the drawn source array in unit_error (extracted, ten mismatch
samples), and the driver and clock block in stress. The function bench, which
gives the settling time, runs at the passive crossings and at R10's. The
decoder has no corner.

Results
-------

All figures below come from one ``make crossings`` run on commit dafed29 (its
summary notes local changes, which were edits to documents and to the budget
tool's printout made while it ran). The source array is the extracted layout in every
bench; the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_high
     - slow_bcs
     - fast_wcs
     - slow_hot_wcs
   * - full_scale_ma (0.9728 to 1.0752)
     - 1.0248
     - 1.0242
     - 1.0240
     - 1.0250
     - 1.0243
   * - source_margin_v
     - 0.467
     - 0.371
     - 0.359
     - 0.481
     - 0.491
   * - lsb_weight_error_pct
     - 0.079
     - 0.125
     - 0.125
     - 0.060
     - 0.140
   * - avss_drop_mv
     - 0.090
     - 0.090
     - 0.090
     - 0.090
     - 0.090
   * - rout_mohm at 3.0 V (at least 2)
     - 61.7
     - 57.0
     - 57.0
     - 61.7
     - 64.0
   * - worst_unit_error_lsb, 10 samples (at most 0.75)
     - 0.254
     - 0.337
     - 0.337
     - 0.254
     - 0.240
   * - lv_settled_v (at most 1.32)
     - 1.08
     - 1.32
     - 1.08
     - 1.32
     - 1.08
   * - lv_peak_v (at most 1.6)
     - 1.108
     - 1.368
     - 1.144
     - 1.345
     - 1.128
   * - lv_time_above_ns
     - 0
     - 16.6
     - 0
     - 13.5
     - 0
   * - hv_settled_v (at most 3.6)
     - 3.0
     - 3.6
     - 3.0
     - 3.6
     - 3.0
   * - code_errors (0)
     -
     -
     - 0
     - 0
     - 0
   * - settle_ns (at most 10)
     -
     -
     - 4.03
     - 5.15
     - 5.70
   * - power_mw
     -
     -
     - 8.93
     - 12.24
     - 8.99

Every row holds at every crossing. The power row is set at the typical corner
only, so the 12.24 mW that fast_wcs draws (ff at 3.6 V with high-resistance
loads, 11.30 mW of it analog) is judged by no row, like the fast_hot
corner's own figure in the README. At slow_hot_wcs the level still drifted
by 0.008 LSB between the last two 20 ns windows of a settling rest, against
0.0001 LSB or less elsewhere, and the settling time there is the longest
(5.70 ns), as case R10 expected.

The linearity rows were not run at the crossings, because their shortest
block benches (full_scale, unit_error) are.
