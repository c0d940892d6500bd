Corner crossings
================

The locked corners pair slow transistors with cold, low supplies and wcs
passives, and fast transistors with hot, high supplies and bcs passives. The
specification's ranges allow other pairings, so the shortest bench of each
block is run once at six crossings outside CI with ``make crossings``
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
   * - slow_cold_split
     - ss
     - −40 C
     - 3.6 V, 1.08 V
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
1.1 pF). slow_cold_split puts the lowest DVDD against the highest AVDD in the
cold, where the level shifters of the clock block and the drivers have the
least gate drive on their cascodes against pull-ups at 3.6 V. The blocks and
their shortest benches are: the bias, switches, LSB array and loads in
full_scale and output_resistance (the latter at AVDD 3.0 V, as its row asks),
the drawn source array in unit_error (extracted, ten mismatch samples), and
the driver and clock block in stress. The function bench, which gives the
settling time, runs at the passive crossings and at R10's. The decoder has no
corner.

The stress bench also times the level shifting. From each CLK fall it
measures the time until the toggling driver's master latch has been written,
which is when the later of MQ and MQB crosses AVDD/2. The master opens when
CKB rises, so this covers both the clock block's level shifter and the
driver's own, and it must end before the next CLK rise, half a period (5 ns)
later. The bench prints the delay (shift_delay_ns) and what is left of the
half period (shift_margin_ns). The margin is conservative, because the master
stays open until CK rises, about 0.6 ns after the CLK rise at tt.

Results
-------

The first five crossings' figures come from one ``make crossings`` run on
commit dafed29 (its summary notes local changes, which were edits to documents
and to the budget tool's printout made while it ran). The slow_cold_split
column and the two level-shifting rows come from ``signoff sim`` runs of the
same benches, one crossing or corner at a time, on commit 5394174 with local
changes (the new crossing and the stress bench's two new figures). The stress
figures that both runs print agree at every crossing. The source array is the
extracted layout in every bench; the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_high
     - slow_cold_split
     - slow_bcs
     - fast_wcs
     - slow_hot_wcs
   * - full_scale_ma (0.9728 to 1.0752)
     - 1.0248
     - 1.0242
     - 1.0242
     - 1.0240
     - 1.0250
     - 1.0243
   * - source_margin_v
     - 0.467
     - 0.371
     - 0.371
     - 0.359
     - 0.481
     - 0.491
   * - lsb_weight_error_pct
     - 0.079
     - 0.125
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
     - 0.090
   * - rout_mohm at 3.0 V (at least 2)
     - 61.7
     - 57.0
     - 57.0
     - 57.0
     - 61.7
     - 64.0
   * - worst_unit_error_lsb, 10 samples (at most 0.75)
     - 0.254
     - 0.337
     - 0.337
     - 0.337
     - 0.254
     - 0.240
   * - lv_settled_v (at most 1.32)
     - 1.08
     - 1.32
     - 1.08
     - 1.08
     - 1.32
     - 1.08
   * - lv_peak_v (at most 1.6)
     - 1.108
     - 1.368
     - 1.144
     - 1.144
     - 1.345
     - 1.128
   * - lv_time_above_ns
     - 0
     - 16.6
     - 0
     - 0
     - 13.5
     - 0
   * - hv_settled_v (at most 3.6)
     - 3.0
     - 3.6
     - 3.6
     - 3.0
     - 3.6
     - 3.0
   * - code_errors (0)
     -
     -
     -
     - 0
     - 0
     - 0
   * - settle_ns (at most 10)
     -
     -
     -
     - 4.03
     - 5.15
     - 5.70
   * - power_mw
     -
     -
     -
     - 8.93
     - 12.24
     - 8.99
   * - shift_delay_ns
     - 3.206
     - 2.300
     - 3.409
     - 3.067
     - 2.620
     - 4.267
   * - shift_margin_ns (of 5 ns)
     - 1.794
     - 2.700
     - 1.591
     - 1.933
     - 2.380
     - 0.733

Every row holds at every crossing. The power row is set at the typical corner
only, so the 12.24 mW that fast_wcs draws (ff at 3.6 V with high-resistance
loads, 11.30 mW of it analog) is judged by no row, like the fast_hot
corner's own figure in the README. At slow_hot_wcs the level still drifted
by 0.008 LSB between the last two 20 ns windows of a settling rest, against
0.0001 LSB or less elsewhere, and the settling time there is the longest
(5.70 ns), as case R10 expected.

The level shifting is slowest in the heat at low supplies, not in the cold.
At slow_hot_wcs the master is written 4.27 ns after the CLK fall, which leaves
0.73 ns of the half period, and at slow_cold_split 3.41 ns (1.59 ns left). At
the locked corners the delay is 2.56 ns at tt, 3.07 ns at slow_cold and
2.62 ns at fast_hot. The passives do not enter the stress bench, so slow_bcs
and fast_wcs repeat slow_cold and fast_hot. No row holds this margin, and the
function bench made no code errors at slow_hot_wcs.

The linearity rows were not run at the crossings, because their shortest
block benches (full_scale, unit_error) are.
