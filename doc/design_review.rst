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
     - Settling row at every corner, and the function bench at the crossing
       of ss, 125 C and wcs passives (5.70 ns, doc/crossings.rst)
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

Review of the first cut
-----------------------

The landed first cut was read as a design review, with ten extra mismatch
samples at slow_cold and a reference AFPS search, and the plans for the drawn
core and the model were read against the circuit. The drawn core came with
these repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The driver's lv input pair saw 1.39 V of gate-source voltage at
       fast_hot for about 0.1 ns at each CKB fall, above DVDD's 1.32 V.
     - Serious
     - The cause is the master tail's gate charge. CKB's fall drew it out of
       MTAIL through the tail and, near turn-off, through a 7 kΩ path of the
       input device, cascode and keeper, which took MTAIL 72 mV below AVSS.
       The last CKB pull-down is now weak and long (0.5 ns fall), which
       leaves 24 mV. The lv peak is now set by DB's overshoot at a D edge.
     - stress bench rows lv_settled (1.32 V), lv_peak (1.6 V) and hv_settled
       (3.6 V) at every corner, also run at the crossings
   * - V2
     - The 1 µA cell (four quarters in series) ran 2 to 3 % high, −0.09 LSB at
       every MSB carry at slow_cold.
     - Serious
     - PSP's Coulomb scattering favours the triode quarters of a stack. Bits
       0 and 1 now share one quarter split by eight equal cascodes.
     - full_scale prints lsb_weight_error_pct at every corner
   * - V3
     - Case S1 stated 300 ns of rest where the bench rested 200 ns.
     - Minor
     - The bench now rests 100 ns, shown settled by the printed drift, and S1
       says so.
     - function bench (rest_drift_lsb)
   * - V4
     - CI took 33.5 minutes and 223 CPU-minutes, and a 2-core machine would
       miss CI's 120 minutes once the model's benches are added.
     - Serious
     - The linearity bench takes its trim and natural sweeps as DC points and
       only the programmed sweep as a transient, the settling rests are 100 ns
       and the reset takes one cycle less. No tolerance was loosened.
     - The sign-off's wall and CPU time in the README
   * - V5
     - Ten samples at slow_cold from other seeds reached a DNL of 0.64 LSB, 15 %
       under the limit.
     - Serious
     - The linearity bench splits its worst DNL code into the unit's error
       at 27 C, its drift and the LSB array's share. The LSB array's error,
       common to every carry, was the part over its allocation. The quarter
       is now 1.5 times larger (1.35 µm × 3.93 µm), and the error budget
       draws units and LSB array together.
     - dnl row at every corner, with the breakdown printed beside it;
       tarseq-budget (expected worst carry DNL)
   * - V6
     - full_scale read the source margin from device names inside the drawn
       cell, which the extracted netlist does not have.
     - Serious
     - The margin is read from the D ports against a quarter that the bench
       owns, starts at −1 V and fails unless all 63 units were read. No bench
       reads inside the drawn cell.
     - full_scale (source_margin_v, units_read) on the extracted array
   * - V7
     - The same seed is not the same die when decks expand other devices or
       another order.
     - Serious
     - The linearity bench's two decks expand the same devices in the same
       order and compare the rank-1 unit's current at the corner, and fail
       above 5e-5 of it. The model agreement bench's block deck and
       transistor deck both expand the steering core and then both loads,
       differ only in their drive, and compare unit 0's and the 8 µA cell's
       currents with the outputs held, failing above 1e-4 of either. The
       model's parameters come from the held block runs at ports, never from
       the compared sweep, and the transistors are measured at 16k + 7 and
       16k + 15 as well as at the MSB codes.
     - linearity (sentinel_metered_ua against sentinel_corner_ua) at 10
       samples of every corner, whose 30 runs in the ``.ci/run`` of commit
       0622871 all passed; model_agreement (sentinel_unit0_ua,
       sentinel_lsb3_ua) at 3 samples of every corner, whose nine runs in the
       ``.ci/run`` of commit fa0d48a all passed the sentinel and agreed within
       0.0008 LSB

Placement is not seen by LVS, which accepts any swap of quarters between
units. tests/test_layout.py reads the drawn GDS and checks that every unit's
four quarters are symmetric under a quarter turn about the centre and that the
dummy ring is whole. A quarter turn cancels every linear gradient and the xy
and x² − y² parts of a quadratic one; the radial part is left.

Review of the built specification
---------------------------------

The built converter was read again once it signed off, with the serial port,
the model and the flow tried on cases of their own, and the plan beyond the
specification was read against it (cases P1 to P5). This part came with the
repairs below. W4 came with the drawn steering core. W6, W7, W8 and P4 are
taken by the modes part and stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After a good load, the same image sent again 6 bits short left a
       rotation of the table in the shift register. It was still a
       permutation, so it loaded with TABLE_OK high and every unit took
       another unit's rank.
     - Serious
     - A frame of 384 bits (48 bytes): a CRC-6 of the image, then the 63
       ranks. The SCLK domain counts the bits shifted since the synchronised
       SLOAD fell, and a load is accepted only with exactly 384 of them, a
       matching CRC and a permutation. A rejected load keeps the table in use
       with TABLE_OK low. The budget part replaced the CRC-6 by a CRC-16 in a
       frame of 400 bits (C2).
     - Decoder bench cases after a good load, each checking TABLE_OK, T over
       all codes and the read-back: reloads short by 6 and 120 bits (built so
       that only the count rejects them), long by 6 and 512 bits, a frame cut
       by RST_N, a CRC bit flipped, two ranks swapped under the CRC, a
       byte-wide frame, a frame shifted with CLK stopped. Planted fault
       frame_count, caught by the decoder_bench row
   * - W2
     - The model-agreement row passed a model with every unit at its mean
       (0.123 LSB against 0.2), so it could not tell a good model from a poor
       one.
     - Serious
     - The bench keeps its DC points on one die (P5) and prints the
       difference to six decimals. The project row model_agreement_project
       holds it to 0.01 LSB. The specification's 0.2 LSB row stays.
     - model_agreement_project at three samples of every corner; faults
       model_units_mean and model_units_exchanged through
       ``make model-agreement-check`` (0.141 and 0.084 LSB against 0.01);
       tests/test_model_check.py
   * - W3
     - The SFDR could not fail for a dynamic cause. The model had one delay
       and one time constant for every cell and both directions, and a delay
       of a period or more skipped edges without an error.
     - Serious
     - The model keeps on and off delays and time constants for every cell,
       from a block run in which the units and then the LSB cells switch at
       the CLK period, and stops on a delay of a period or more. The dynamics
       bench plays a tone through the steering core on transistors and holds
       the residual and the model's residual against it.
     - dynamics rows dynamics_residual_spur and dynamics_model_residual;
       tests/test_model_dynamics.py; fault switch_drain through
       ``make dynamics-check``
   * - W4
     - AVSS is one ideal node for the clock tree, the drivers, the bias and
       the array, and the bias's decoupling returns to the bias's AVSS.
     - Serious
     - The drawn steering core part: the drivers and the clock block return
       on a pin of their own, DVSS, which reaches only NMOS sources, while
       the substrate taps and every NMOS body stay on AVSS. The bias, with
       its decoupling, and the LSB array join the array's collector bar
       over their drawn returns, so VBN is referred to the rail the unit
       sources sit on. The generated core wires each return's resistance,
       with an estimate for the switching return and for the LSB array's
       join until they are drawn.
     - bounce_uv of the function bench's settling run (every corner) and of
       the dynamics bench, in the clean-clone run of c5d3632 (README)
   * - W5
     - Only the full-scale step was timed, which moves every drain together
       and hides the coupling between drain tracks.
     - Serious
     - The dynamics bench times the 511 to 512 and 15 to 16 carries and a
       mid-scale step (256 to 768) each way on the extracted array, with
       settling to 0.5 LSB and glitch impulse. The carries' glitches came to
       about 1 pV·s, so no shields were drawn between the tracks. With the
       whole steering core drawn, the capacitors between units' drain nets
       were moved to AVSS in a second step run, and they add at most 0.084
       LSB·ns to the 511 to 512 carry's glitch, under the 0.5 LSB·ns at which
       the tracks would be shielded (design notes).
     - dynamics bench (carry_511_*, carry_15_*, mid_scale_* figures); the
       two step runs of the design notes on commit 9d4fe0d
   * - W6
     - The 27 C measurement is ideal, while a tester must resolve about 8 µV
       on the load to rank the units.
     - Serious
     - Taken by the error budget and the datasheet of the modes part.
     - Not built here; on the pending list
   * - W7
     - Decoder hold slack below the flow's own margin, CODE timed from the
       internal clock, one RC extraction, an old technology LEF, no DRC of the
       routed decoder, an SDC reading outside the repository.
     - Serious
     - Taken by the decoder's timing at its pins in the modes part. With the
       larger serial port the hold slack is now 0.060 ns.
     - Not built here; on the pending list
   * - W8
     - The datasheet lacks what an integrator needs, and its Min and Max are
       over the run's corners and samples.
     - Serious
     - Taken by the datasheet of the modes part. The transistor SFDR,
       residual and glitch figures are in the datasheet now.
     - Not built here; on the pending list
   * - W9
     - Settling, power, inl, dnl, model_agreement and sfdr had no planted
       fault that shows they can fail.
     - Serious
     - The model rows and the new dynamics rows have faults on short own
       commands (W2, W3). The others are listed below.
     - See below
   * - W10
     - model-check held the output resistance at 3.3 V; unit_error counted a
       failed read; the linearity sentinel passed another die about one time
       in twenty; no corner paired AVDD 3.6 V with DVDD 1.08 V in the cold;
       full scale, output resistance, settling and power run only without
       mismatch.
     - Minor
     - model-check runs the output resistance at the row's 3.0 V; unit_error
       counts only reads that changed their value; the linearity sentinel is
       held to 5e-5 and the model agreement's to 1e-6; the crossing
       slow_cold_split runs full_scale, output_resistance, stress and
       unit_error, and stress prints the level shifting's delay and margin.
       The README now says which rows run without mismatch.
     - ``make model-check``; unit_error; linearity and model_agreement
       sentinels at every run; tests/test_sentinels.py; doc/crossings.rst
   * - P1
     - The dynamics bench did not fit: a clocked cycle of the whole circuit
       costs about 18 CPU-seconds.
     - Serious
     - A whole-circuit run of four CLK cycles gives every cell's gate
       waveforms, and the steering core replays them. The tone's length
       comes from a 16-code pilot's Newton iterations against a fixed count.
       The function bench's code run takes trtol 7 after a comparison run at
       tt (design notes, "The code run takes trtol 7").
     - dynamics bench (pilot_iterations_per_code, tone_codes); CPU table of
       the README
   * - P2
     - At a few hundred codes the ideal levels alone limit the SFDR near
       70 dBc, so a model within 3 dB of the transistors could not fail.
     - Serious
     - The residual, the output less the ideal levels of the same codes with
       latency fitted, is held at −62 dBc on transistors, and the model's
       residual may not be more than 3 dB better. The core runs use reltol
       1e-4. A 128-code tone in the natural order at step limits of 100 ps and
       50 ps read residual spurs of −68.11 and −67.97 dBc.
     - dynamics rows; tests/test_dynamics.py
   * - P3
     - Read-back and the frame count conflicted: a read by shifting counts as
       a frame, edges after SLOAD falls are counted but not shifted, and with
       CLK stopped none may be.
     - Serious
     - Bits are counted as they are shifted. SLOAD raised on an empty frame
       is a read: four CLK cycles later SDO shows the frame of the table in
       use, one bit a rising SCLK edge, with nothing shifted or counted and
       TABLE_OK kept.
     - Decoder bench: a read-back after every case, a read followed by a
       load, SCLK edges 2, 9 and 16 ns after SLOAD falls after a load and
       after a read, SLOAD falling with CLK stopped then a whole frame of
       SCLK edges; tests/test_afps.py reads the reset table back in Icarus
   * - P4
     - The sleep aim could not be met with the bench's IREF in the supply
       current.
     - Serious
     - Taken by the SLEEP mode of the modes part.
     - Not built here; on the pending list
   * - P5
     - An agreement through the clocked drivers at 1,024 codes would cost
       about five CPU-hours a run.
     - Serious
     - The bench keeps its 192 DC points on the same die. The own command
       runs the bench's function once, at tt and sample 1, for the two model
       faults.
     - ``make model-agreement-check``; tests/test_model_check.py

Rows without a planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A planted fault reruns its row at every corner and sample. The rows below sit
on the function and linearity benches, where a rerun cost 27 and 18
CPU-minutes in the clean-clone run of 41f83a2, so they have none. This is what shows each can fail.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Row
     - What shows it can fail
   * - settling
     - tests/test_measure.py holds the measurement to known answers: the
       band taken from the run's own LSB at two loads, the time counted from
       the edge, the worse of two steps, and a record that never settles,
       which fails. No short run
       shows a slow circuit failing the row. The dynamics bench times the
       same full-scale steps on the steering core (4.44 and 4.45 ns at tt),
       and the function bench now takes its settling from the same kind of
       replay, so a slower core would show in both.
   * - power
     - None. The power comes from the supply currents of the code run and
       OpenSTA's figure for the decoder, and no short run or test drives it
       past 12 mW. A fault would need the code runs, about 27 CPU-minutes
       at the three corners.
   * - inl, dnl
     - tests/test_measure.py and tests/test_linearity.py hold the measurement
       and the DNL breakdown to known answers (one unit 0.30 µA high switched
       first gives 0.295 LSB). The switch_drain fault, which the short tone
       catches, takes 16 LSB from every code from unit 31's rank on, so it
       would fail both rows, but it is not rerun on the linearity bench.
   * - function_typical, function
     - None beyond the rank_compare fault, which fails the decoder bench.
       The switch_drain fault would give code errors, but a rerun of the
       function bench costs about 36 CPU-minutes.

Review of the repairs and dynamics
----------------------------------

The landed repairs were read again with their clean-clone run, the serial
port was tried with cases of its own, and the dynamics bench was run on two
draws outside the sign-off. The cases below came with the budget part, which
also took the budget plan's cases Q1 to Q5 (the leads of the CPU cut, the
corner deck's tail, the wall time's critical path, the frame's count cases
and the tone's length).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The sign-off could not finish on a 2-core machine. A clean-clone run
       took 41.4 minutes and 227 CPU-minutes on 8 cores, at least 114 minutes
       of simulation on 2 cores against CI's 120.
     - Serious
     - The same rows, corners, samples and faults in at most half the CPU
       time and 0.7 of the wall time of the repairs' run on the same machine.
       The static decks hold the outputs while the cells switch and then
       release them, the model's unit currents come from one metered
       operating point, the programmed sweep is DC points from the decoder's
       own T and B, the natural order's levels come from the metered units,
       settling comes from a replay of measured gate waveforms, the code run
       has the analog clock stopped in its table check window and after its
       first reset cycle and runs at reltol 2e-3, the stress run is two CLK
       cycles shorter, the decoder flow runs on one thread, and the
       own-command fault checks are short. Each change that can move a figure
       was compared before and after (design notes, "Sign-off time").
     - The clean-clone ``.ci/run`` of 41f83a2 between two of 2996017 in the
       README's CPU table: ratios of 0.440 and 0.384 of the CPU time and
       0.542 and 0.450 of the wall time, and the final run's critical path
   * - C2
     - The CRC-6 passes any two bit errors 63 bits apart, so two ranks one
       bit apart held by units 21 apart exchange and still load.
     - Minor
     - A frame of 400 bits: a CRC-16 (x^16 + x^12 + x^5 + 1, from zero), six
       pad bits that must be zero, then the ranks, laid out once in
       rtl/tarseq_frame.svh for the decoder, the testbenches, the model's
       table load and tarseq-afps.
     - Decoder bench cases after a good load, each checked over all codes
       and by read-back: ranks 4 and 20 exchanged between units 10 and 31,
       two bit errors 63 bits apart (a CRC bit and a rank bit, which the
       permutation check rejects too), the first and the last pad bit set;
       short reloads of 1, 6 and 120 bits and a frame cut by RST_N rebuilt
       for the new frame. tests/test_afps.py checks that the CRC alone
       catches every two-bit error 63 bits apart, every error of up to three
       bits, every burst of up to 16 bits and every exchange of two ranks.
       Faults rank_compare and frame_count
   * - C3
     - The linearity corner deck had a 28 ns tail after its jump from code
       1008 to code 1, because its ideal gates crossed at mid-rail.
     - Minor
     - The programmed sweep is DC points whose cell states come from the
       decoder's T and B in Icarus after the table is loaded and read back,
       so no hold time is left to choose.
     - linearity bench; the comparison at slow_cold sample 4 in
       the design notes, "The linearity bench as DC points"
   * - C4
     - The dynamics bench chose its record from an iteration budget, so the
       residual figures moved with the simulator's iteration count.
     - Minor
     - The record is fixed at 224 codes and 11 cycles. The pilot only checks
       that the record fits its iteration line, and the bench fails with the
       pilot's figure if it does not.
     - dynamics bench (pilot_iterations_per_code); tests/test_dynamics.py
