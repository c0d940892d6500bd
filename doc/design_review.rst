Design review
=============

The plan was reviewed before design work began, and again later on a second
reading. Each finding below was worked through as a concrete case. The last
column names the test or run of this project that covers it. A case that is
not built yet is also on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - INL and DNL of IOUTP − IOUTN were taken in the single-ended LSB, so an
       ideal converter showed a DNL of +1 at every code.
     - Serious
     - One differential LSB from the same run, used for INL, DNL, code errors
       and the settling band.
     - tests/test_measure.py (ideal currents give zero, one unit 0.30 µA high
       switched first gives 0.295 LSB at code 16)
   * - R2
     - The power row left the decoder out, about 1.6 to 1.9 mW at 100 MHz.
     - Serious
     - The decoder's synthesised netlist runs in the function bench and OpenSTA
       gives its power at the run's activity; the active table and checker are
       clock-gated.
     - Power row of the function bench, which prints power_analog_mw and
       power_decoder_mw beside power_mw
   * - R3
     - Units sized at 27 C fail the worst-unit rule and DNL in the cold, where
       gm/ID rises by about 1.2.
     - Serious
     - Size at slow_cold's gm/ID for a unit σ of at most 0.15 LSB, with the W
       and L terms of the quarter.
     - tarseq-budget printout at slow_cold; dnl row at every corner
   * - R4
     - A quarter-size VBC diode leaves the unit source at the edge of
       saturation.
     - Serious
     - VBC branch sized for VDS − VDsat ≥ 0.2 V at every corner.
     - source_margin_v of the full_scale bench at each corner
   * - R5
     - The output-resistance bench measured the 400 Ω load.
     - Serious
     - OUTP's load is left out and OUTP is forced at its full-scale voltage.
     - output_resistance bench
   * - R6
     - Splitting whole devices into quarters at layout time moves full scale by
       10 to 15 % and makes every MSB carry step backwards.
     - Serious
     - The quarter is the building block of every source from the first cut.
     - full_scale and dnl rows
   * - R7
     - A table load could go wrong silently (SCLK edge during the check, SLOAD
       with CLK stopped, reset reverting to the natural order with no sign).
     - Serious
     - The shift register holds while SLOAD is high, check and copy run only
       while SLOAD stays high, and TABLE_OK means a checked programmed table is
       active.
     - Decoder bench cases (SCLK edge at every cycle of the window, SLOAD with
       CLK stopped, SLOAD falling early, RST_N after a good load, repeated rank,
       rank 0)
   * - R8
     - The planted faults of the plan could not be caught by a short bench.
     - Serious
     - Bias replica of 12 quarters (full_scale) and MSB cascode gates on VBN
       (full_scale, output_resistance, and the model's inputs).
     - Faults check of signoff/tarseq.toml (bias_replica, caught by
       full_scale). The cascode-gate fault comes with the model and is listed
       as pending
   * - R9
     - A fixed 0.4 mV settling band is 0.55 LSB at fast_hot.
     - Minor
     - The band is half the LSB of the same run's settled span.
     - tests/test_measure.py, settling at 367 Ω and 449 Ω loads
   * - R10
     - The output pole was budgeted with 1 pF and 440 Ω.
     - Minor
     - Budget at 449 Ω and 1.1 pF, 5.1 ns for 7.6 τ.
     - Settling row at slow_cold and fast_hot; the crossing runs outside CI are
       not run yet
   * - R11
     - A checker scanning one rank a cycle made the table load 66 CLK cycles,
       most of the function bench's time.
     - Serious
     - Eight ranks a cycle, so a load takes 11 CLK cycles.
     - Decoder bench; function bench CPU time in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With full-scale steps on every clock, the settling bench took its final
       value about 11 ns after the edge, where a slow bias-line tail could
       still be moving, and reported a settling time that was too short.
     - Serious
     - Settling is measured on two separate full-scale steps, each followed by
       100 ns with CLK stopped, and the final value is the mean level over the
       last 20 ns of that rest. The function bench prints the drift between the
       last two 20 ns windows of each rest (rest_drift_lsb), which shows that
       the level has settled.
     - function bench (settle_ns), tests/test_measure.py
   * - S2
     - Dropping SLOAD one CLK cycle before the copy released the shift register
       while the CLK domain still saw SLOAD high, so an SCLK edge could shift
       the image that was being copied, and TABLE_OK rose on an unchecked
       table.
     - Serious
     - The shift register holds until the synchronised SLOAD is low too, and
       the host waits four CLK cycles after dropping SLOAD before the next
       SCLK edge.
     - Decoder bench cases with SLOAD dropped before the 9th CLK edge of the
       load (the copy is abandoned and the old table stays) and after the 9th
       and 10th edges (the checked image is copied), each with an SCLK edge
       right after the drop, which must leave the image unchanged
   * - S3
     - On a second load, TABLE_OK stays high from the old table for two to
       three CLK cycles after SLOAD rises, so an early poll reads acceptance.
     - Serious
     - TABLE_OK is valid from 13 CLK cycles after SLOAD rises, and SLOAD stays
       high until then.
     - Decoder bench second loads, valid and invalid, polled after 13 cycles
   * - S4
     - Capacitance-only extraction hides the drawn array's AVSS drop, about
       0.16 LSB at every MSB carry at slow_cold.
     - Serious
     - The AVSS resistance is calculated from the drawn metal and placed in
       series with the extracted array's AVSS in the linearity and full_scale
       benches, with its own line in the DNL budget.
     - The layout script's TopMetal1 return and grid give 0.0895 Ω, which the
       generated core puts in series with the array's AVSS in every core
       bench. full_scale prints the drop (avss_drop_mv, 0.090 mV) and
       tarseq-budget its carry error (0.0064 LSB at slow_cold)
