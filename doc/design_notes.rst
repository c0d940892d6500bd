Design notes
============

Each entry is a design failure met while building Tarseq, with its cause and the
fix that was made. No locked limit is missed on the schematic or on the drawn
core, so no attempts on one are recorded yet.

Analog core
-----------

VBC diode left the unit source at 0.197 V of margin
   With a VBC diode of a quarter of the unit's W/L, the unit source kept only
   0.197 V above VDsat at slow_cold, because the cascode's source sits near
   0.7 V and its body effect raises its VGS. The diode is now a sixth of the
   unit's W/L (1.1 µm / 4.8 µm), which gives 0.37 V at slow_cold and 0.49 V at
   fast_hot. A smaller diode (an eighth) pushed the replica's cascode into
   triode at tt and fast_hot, so full scale moved with the corner.

Output resistance read as 2 MΩ or negative
   The first bench carried the two operating points' currents through
   ``$&vector``, which keeps six digits, and the 10 nA truncation swamped the
   0.2 nA being measured. Both points now come from one ``dc`` sweep of the
   forcing source and are subtracted as vectors, which gives about 50 MΩ.

An operating point after ``alter`` found a dead bias
   The error-budget script stepped the unit's gate with ``alter`` and a new
   ``op``, and the second operating point converged, through gmin stepping, to
   a state with 4 fA in the unit. The unit-cell run is now a three-point ``dc``
   sweep, where each point starts from the one before.

Operating points took 18 s each
   The default sparse solver spent 15.7 s of 18 s factoring about 3,700
   equations (PSP's internal nodes). KLU takes 1 s, so every configuration runs
   with ``klu``. No bench uses ``.noise``, which KLU breaks.

LSB bits 0 and 1 ran 2 to 3 % high
   The 1 µA cell was four quarters in series and the 2 µA cell two. On a
   standalone run at the tt VBN, the four-stack carried 1.93 % and the
   two-stack 1.36 % more than their share, and 3.1 % and 2.2 % at slow_cold.
   Switching PSP's terms off one at a time on a copy of the model card showed
   the cause: Coulomb scattering (CSO), which PSP evaluates at each device's
   mean inversion charge. The saturated top quarter loses mobility, the triode
   quarters at the foot of the stack keep it, so the stack runs fast, and more
   so in the cold. Unit-size cascodes on the stacks made it worse (3.4 % at
   slow_cold). Bits 0 and 1 now share one quarter biased like the MSB
   quarters, and its 4 µA is split by eight equal long cascodes (two for bit
   0, four for bit 1, two spares). Every LSB cell is now within 0.13 % of its
   weight at the three corners (CI run of commit d317db9).

LSB spares took current from the bits through DIBL
   The two spare branches of the split first went straight to the outputs, so
   their cascodes' drains sat near 3.0 V against about 1.9 V for the bit
   cascodes, and DIBL took 0.5 % from bits 0 and 1 at slow_cold. Each spare
   now reaches its output through a diode-connected copy of the bit-0 switch,
   which leaves −0.11 % and −0.18 %.

The DNL margin was 20 % on the first drawn array
   With the 1.1 µm × 3.2 µm quarter, the extracted array and the new LSB
   array, ten samples at slow_cold reached a DNL of 0.597 LSB. The worst code
   (a carry) split into 0.399 LSB of the unit's own error and 0.198 LSB from
   the LSB array, whose bits 2 and 3 are one and two quarters. The LSB
   array's error is common to every carry, so it adds to the worst unit in
   every sample. The error budget now draws both in a Monte Carlo of ten
   samples, which gave a median worst carry DNL of 0.59 LSB for the old
   quarter. The quarter is now 1.35 µm × 3.93 µm (same W/L, 1.5 times the
   area), for which the budget expects 0.48 LSB, and the same ten samples at
   slow_cold gave 0.455 LSB. The drawn array kept its size, because its site
   is set by the 16 drain tracks of a column.

Layout of the MSB array
-----------------------

TopVia1 enclosure at the array's bottom edge
   The TopMetal1 straps and collector bar started at the array's bottom edge,
   0.24 µm below the bottom row's TopVia1, where the rule asks 0.42 µm (16
   errors of TV1.d). Everything in the site was moved up by 0.2 µm.

Drain capacitances spread from 185 to 345 fF
   On the first extraction the two quarters of a unit in one column sat on
   neighbouring tracks and coupled to each other rather than to other nets,
   the channel's end tracks had one neighbour each, and the tracks at a column
   edge were farther from the next AVSS strap than from each other. Rows r and
   15 − r now never get neighbouring tracks, AVSS guard tracks close the
   channel at both ends, and the strap is spaced like a track. The spread is
   now 334.6 to 343.5 fF.

Source margin read from device names
   full_scale read the margin from the quarters' ``[vsat]``, which the flat
   extracted netlist does not have, so the deck stopped with an error once the
   array was drawn. The margin is now each unit's drain port against the VDsat
   of a quarter that the bench owns, biased at VBN and the array's AVSS and
   held at the mean drain voltage. On the schematic it gives the old probe's
   figures to five digits.

Drawn steering core
-------------------

Unless an entry names another run, its figures come from the dynamics bench's
step run or dynamic block run at tt on mismatch sample 1, replayed with the
gate waveforms of one whole-circuit run, where one block of the extracted core
at a time was changed (own runs on commits df21e5e and 9d4fe0d, and on the
switch block of c5d3632). The bench holds the rested levels of the step run to
the static levels of its block runs within 0.02 LSB (same_die_lsb). Figures of
rows come from the clean-clone runs of 41f83a2 (only the array drawn) and
c5d3632.

Switch gate wires kicked VBC
   Once the switch block was drawn, the bench stopped at a same-die gap of
   0.085 LSB. Each SWN wire crossed under the Metal3 VBC rail and no SWP wire
   did, so the SWN wires coupled 6.0 fF to VBC against 3.8 fF for SWP. A
   full-scale step moves every SWP and SWN by 3.3 V, which left VBC 3 mV off
   20 ns later, and the replica's cascode passed that on to VBN (30 µV, about
   0.1 LSB at full scale) for tens of ns. With the switch schematic in place of
   its extraction the gap was 0.006 LSB, and with the bias, LSB array or loads
   as schematics it stayed at 0.08 to 0.10 LSB. VBC now runs on Metal4 over an
   AVSS shield on Metal3 where the SWN wires pass. SWN and SWP couple 3.7 and
   4.0 fF to VBC, and the gap fell to 0.030 LSB.

Switch gate wires kicked the drains
   The drains still crept after steps to mid codes, 0.37 LSB at OUTP between 5
   and 10 ns after the 0 to 511 step. Each D wire left its tile on Metal2 over
   the SWN gate, the T strip and the OUTN strip (12.7 fF from the D nets to the
   SWN nets), so the SWN edge kicked every drain by about 1 mV. Moving the
   switch block's coupling capacitors to AVSS in turn found it: the D-to-D
   capacitors alone left the gap at 0.029 LSB, while all other capacitors of
   the D nets took it to 0.005 LSB. The D wire now runs on Metal3 over an AVSS
   sheet on Metal2, and the fan-out starts right of the OUTN bus. D to SWN is
   3.7 fF, and the gap is 0.014 LSB.

The worst DNL rose to 0.590 LSB
   With every block drawn, the linearity bench's worst DNL rose from 0.455 to
   0.590 LSB (slow_cold, sample 2 where it was sample 4). The drawn blocks
   bring their dummies into the netlist, and the kit draws each device's
   mismatch in the order of expansion, so each sample is another die: every
   one of the ten slow_cold samples prints another sentinel current (sample 1,
   for one, 31.822 µA against 32.305 µA in a slow_cold linearity run of
   41f83a2 on this machine). On the new sample 2 the LSB array's error at the
   worst carry (code 80) is −0.275 LSB, 2.6 times the budget's σ of 0.105 LSB,
   where the old sample 2 had +0.148 LSB. Over the ten samples that error, each
   at its sample's worst carry, has a mean of −0.04 LSB and a spread of 0.12
   LSB, against +0.08 and 0.07 LSB before. The worst DNL keeps 21 % of the
   limit, where the budget asks 20 %.

Units turned off slower than they turned on
   With the switch block drawn, the model's SFDR at fast_hot fell from 82.2 to
   73.8 dBc at worst in the clean-clone run of 0d1edb3, its largest spur the
   second harmonic, because the units' fitted off time constant grew 6 % above
   the on one (0.384 against 0.363 ns at fast_hot, where only the array drawn
   gave 0.347 for both). At first the
   OUTN bus carried 19 fF more than OUTP, most of it from the AVSS shields and
   strap under it. The AVSS strap now runs right of the OUTN bus and an AVSS
   plate lies under each bus, so both outputs carry 83.5 fF, and the SWP wires
   are shielded from the OUTP bus. Neither moved the asymmetry: in the dynamic
   block run at tt the on and off time constants stayed at 0.448 and 0.462 ns.
   Moving classes of the switch block's capacitors to AVSS then put it on the
   gate wires: without the gate wires' coupling to other nets the two came to
   0.458 and 0.455 ns, and without any wiring capacitance to 0.417 and 0.417
   ns, while the outputs', T nodes' and drains' coupling left it at 18, 7 and
   6 ps. The SWN head and wire sit beside the T and D strips at the bottom of
   each tile, where the SWP head has no counterpart (SWN couples 7.6 fF to the
   T nodes and 3.7 fF to the drains, SWP 1.8 and 0.1 fF). A tile whose two gate
   heads mirror each other about the cascode would remove it. That was not
   drawn here. In the run of c5d3632 the time constants at fast_hot are 0.365
   and 0.386 ns and the SFDR is 74.6 dBc at worst, 12.6 dB inside its row.

Carry glitches doubled with the LSB array drawn
   With every block drawn, the glitch of the 511 to 512 carry came to 2.49
   LSB·ns against 1.16 with only the array drawn, and the residual spur of the
   dynamics bench's tone rose from −84.05 to −77.98 dBc (limit −62). Step runs
   on one gate drive, with one block at a time put back as its schematic, put
   it on the LSB array: with its schematic the carries' glitches fall to 0.99
   and −1.10 LSB·ns, while the switch schematic leaves them at 2.33 and −2.38.
   The drawn LSB array's drain nets carry 26 to 28 fF each, against 5 to 10 fF
   estimated, with 12.5 fF between the drains of bits 2 and 3 and 11.9 fF from
   VBC to the drain of the split quarter. Equalising the switch block's drain
   wiring (8.8 to 42.3 fF across the units) moved the carries' glitches by
   less than 0.01 LSB·ns, and taking the switch block's gate-to-output
   capacitors to AVSS by at most 0.23 LSB·ns. No row judges the glitch, and
   the residual spur keeps 16 dB of margin, so the LSB array was left as
   drawn.

Output resistance fell by 0.6 MΩ
   The output resistance at slow_cold went from 56.97 to 56.38 MΩ, 30 % of
   the 2 MΩ limit though far above it. With the switch block's schematic in
   place of its extraction the same bench gives 56.76 MΩ, and with the bias,
   LSB array or loads as schematics it stays at 56.38 MΩ. The extracted block
   simulates each cascode as its two drawn fingers of 1.5 µm rather than one
   device of 3 µm, and the units' drains sit 18 mV higher with it (worst
   source margin 0.404 to 0.422 V at tt). The other 0.21 MΩ is still there
   with every new block as a schematic, so it comes with this part's changes
   to the schematics and the generated core (the two returns, the loads in
   segments). It was not split further.

The model's residual margin moved by 1 dB
   The model's residual spur less the transistors' went from −0.51 to +0.48
   dB (limit −3 dB). The transistors' residual spur rose by 6 dB with the
   carry glitches of the drawn LSB array, and the model, whose per-cell delays
   and time constants come from block runs of the same drawn core (the LSB
   cells 80 ps later than with the schematic), rose with it and now sits
   0.48 dB above the transistors'.

Drain coupling between units (review W5)
   The question was whether the drain tracks need shields between units. The
   dynamics bench's step run was repeated on the drawn core of commit 9d4fe0d
   (tt, sample 1, one gate drive), once as extracted and once with every
   capacitor between two units' drain nets moved to AVSS, one to each net with
   its value, so that each net keeps its total capacitance: 2,082 capacitors
   and 10.6 pF, in the array's channel and the switch block's fan-out. The
   coupling adds −0.004 LSB·ns to the glitch of the 511 to 512 carry (2.485
   against 2.489 LSB·ns) and +0.084 LSB·ns to that of 512 to 511 (−2.317
   against −2.401), well under the 0.5 LSB·ns at which we would shield the
   tracks, so no shields were drawn. The 15 to 16 carry moves by 0.10 and
   0.11 LSB·ns. The mid-scale step from 256 to 768 moves most, by 0.72 LSB·ns
   (−1.53 against −0.81), and no row judges it.

Driver and clock
----------------

The clock block was slow at slow_cold
   The first CLK level shifter pulled its low side down in 0.95 ns at
   slow_cold against 0.2 ns at tt, so CLK to CK took 1.68 ns. Its hv cascode,
   with the gate at DVDD, has only about 0.3 V of overdrive at ss, −40 C and
   1.08 V, and it fought a strong pull-up. A weak pull-up (0.8 µm), a 30 µm
   cascode and timing from the falling edge of that node only bring CLK to CK
   to 0.75 ns at slow_cold.

CK and CKB overlapped
   Separate CK and CKB chains from the two sides of the level shifter were
   both high for 0.47 to 0.9 ns a cycle, because the shifter's rising edge is
   slow. Both chains now start from the fast-falling node, CKB one stage
   longer, which leaves overlap at the rising edge only, where the master
   holds still data. Since the slower CKB fall below, that overlap is about
   0.3 ns.

The lv input pair saw 1.39 V at each CKB fall
   At fast_hot, CKB's 0.2 ns fall drew the master tail's gate charge (up to
   12 µA) out of MTAIL. While the tail is on it returns through the tail's
   own channel, and near turn-off through the input device, the cascode and
   the minimum keeper, about 7 kΩ. MTAIL went 72 mV below AVSS under an input
   gate at DVDD, 1.39 V of gate-source voltage. The area of the dip is set by
   the tail's size and that path, not by the edge rate, so a slower edge gives
   a lower but longer dip. The last CKB pull-down is now 11 µm / 0.9 µm
   (same gate area, so CKB's rise is unchanged), which makes the fall 0.5 ns
   and leaves 24 mV. A half-size dummy on CK at MTAIL made it worse (1.425 V),
   because it dumps its channel while the tail is off. A narrower tail (1.375
   V) and 10 fF on MTAIL (1.386 V) did little, and wider keepers (1.339 V)
   slowed the master write by 21 ps at ff.

The stress bench first changed D after the rising CLK
   At fast_hot the master was then half overwritten before CKB fell, and the
   toggling driver never switched. The decoder registers T on the falling
   CLK, and the bench now does the same. The retimer depends on that
   falling-edge output register: moved to the rising edge, it would race.

A stronger master pull-up wrote more slowly
   A 0.3 µm / 0.8 µm pull-up in the master latch wrote 0.4 ns later at
   slow_cold than a 0.3 µm / 1.0 µm one, because the fight with the input pair
   dominates. The weaker device is used, and it saves 0.3 µA a cell.

Decoder and its co-simulation
-----------------------------

ngspice hung in d_cosim
   The Icarus shim of ngspice 45 passes only the low 32 bits of a port and
   loops when a higher bit changes. The co-simulation wrapper splits the
   outputs into vectors of at most 32 bits.

A plusarg with ``=`` broke the model line
   ngspice read ``+vcd=FILE`` inside a subcircuit's model line as a parameter.
   The activity dump now takes ``+dump_from_ns<N>`` and a fixed file name.

``$isunknown`` flagged known values
   Icarus 13 reported X on a 69-bit concatenation that held none. The decoder
   bench tests the reduction XOR of the outputs against X instead.

A one-bit epoch read a stale count as a new frame
   The bit count lives in the SCLK domain and is cleared for a new frame
   without a reset across the domains: the CLK domain toggles an epoch bit
   when the synchronised SLOAD falls, and each shift copies it, so a copy
   that differs means no bit since the fall. Toggled at every fall, the
   one-bit epoch came back to the copy's value after two SLOAD pulses with
   no shift between them, so a second read after a load would have taken the
   old count of 384 as a fresh frame and loaded the shift register again.
   The epoch now toggles only when the frame that ends was counted. The
   decoder bench case of edges after the drop of a read fails when the
   toggle ignores the count.

A shifted SCLK edge was left out of the count
   With the shift register released as soon as the synchronised SLOAD fell,
   and the epoch toggled one CLK cycle later, an SCLK edge in that cycle was
   shifted in with the old epoch and then dropped from the count by the
   toggle. The register now also holds for that cycle (sload_last), so an
   edge is never shifted without being counted. Edges in the first two CLK
   cycles after SLOAD falls are ignored, and the host's rule of four cycles
   stays.

The model testbenches did not take the table
   After the bit count was added, both model testbenches stopped with "the
   table was not taken". They declared RST_N low from time 0, which makes no
   edge, so the asynchronously reset flops of the SCLK domain were never reset
   in Icarus and the count stayed X. The CLK domain had hidden this, because
   its flops take the reset on a CLK edge too. The shared table load now
   raises RST_N and brings it low again before the first CLK edge.

Icarus could not take a function in the CRC logic
   Icarus 13 reports "constant selects in always_* processes are not fully
   supported" for a CRC step written as a function or as a loop over a local
   variable in always_comb. The 48 steps of each CLK cycle are a generate
   chain of continuous assignments, and the function is kept only for the
   reset value, where it is evaluated at elaboration.

An SCLK edge at the same instant as a CLK edge
   The first window case put its third SCLK edge exactly on the CLK edge
   where the synchronised SLOAD falls, so the result depended on the
   simulator's event order. The edges now come 2, 9 and 16 ns after SLOAD
   falls, none on a CLK edge.

The CRC-6 passed two errors 63 bits apart
   The frame's CRC-6 (x^6 + x + 1) is primitive with period 63, so any two bit
   errors 63 bits apart leave it unchanged. Two ranks one bit apart, held by
   units 21 apart, exchange under such a pair, and the frame still held a
   permutation, so it loaded with TABLE_OK high (design review C2). The frame
   is now 400 bits: a CRC-16 (x^16 + x^12 + x^5 + 1 from zero, the XMODEM
   variant), six pad bits that must be zero, then the ranks, all laid out in
   rtl/tarseq_frame.svh, which the decoder, its testbenches, the model's
   table load and tarseq-afps read. With the pad bits first and the CRC after
   them, some bursts of 13 to 16 bits across the CRC and the ranks passed
   (one of 16 bits from bit 8); with the CRC first and the pad bits between,
   tests/test_afps.py shows every burst of up to 16 bits, every error of up to
   three bits and every exchange of two ranks caught. The decoder keeps only
   the CRC and the ranks of the active table (394 flops) and sends the pad
   bits as zeros in a read-back. The routed decoder grew from 4,607 to 5,055
   cells, its setup slack went from 1.205 to 1.489 ns and its hold slack from
   0.0604 to 0.0605 ns, because the worst hold path (the CODE input to its
   register) does not touch the new logic.

Benches
-------

The whole-circuit bench cost 72 ms a time point
   With the serial port driven by analog PWL sources, every one of the 378 SCLK
   edges and the SDI edges forced about ten time points on the whole circuit,
   more than the code sequence itself. The decoder's inputs other than CLK now
   come from a digital vector source, while CLK keeps its real edges because it
   also drives the clock block.

Quasi-static sweeps were not settled at 50 ns a code
   At 50 ns a code the output still drifted by up to 0.05 LSB inside the
   averaging window. The sweeps now hold each code for 200 ns. At that length
   the levels with reltol 1e-3 and 1e-4 agree within 1e-4 LSB, so the
   linearity decks run at 1e-3.

Device probes built in the control language
   ``@n.xsteer.xsources.xq$u_$q.nsg13_hv_nmos[vsat]`` expanded wrongly, because
   ngspice reads the underscore and the dot as part of the variable's name.
   The separators are held in variables of their own (``$u$sep$q$tail``).

The operating point put IREF at −2,586 V
   With the ideal 64 µA bench source into IREF, one mismatch sample at fast_hot
   (trim deck, 27 C) converged to a solution with IREF at −2,586 V and the bias
   off, and the transient then stopped with "timestep too small". The same
   false state had shown up in the error-budget run after an ``alter``. Every
   transient bench now gives the operating point ``.nodeset v(iref)=1.2``, near
   the diode's real level (1.04 V at fast_hot), and the sample then ran. The
   static benches keep no nodeset. With it, the two points of the
   output-resistance sweep at fast_hot converged differently by some 0.2 nA,
   which read as 26.6 MΩ instead of 52.9 MΩ, and full_scale at slow_cold needed
   ngspice's transient fallback for its operating point.

DC sweeps fell back to gmin stepping
   The linearity bench's trim and natural sweeps are DC points. At reltol 1e-4
   some points hit a singular matrix on PSP's internal nodes and went through
   gmin stepping, and the same sweep run twice differed by up to 100 nA
   (0.05 LSB) at random codes. Tightening reltol made it worse (1e-5 and 1e-6
   failed to converge, 1e-7 took 11 minutes). A shunt of 1 TΩ from every node
   (``rshunt``) gives those nodes a DC path: the sweeps then need no gmin
   stepping, agree within 1e-4 nA, and the rank-1 unit matches the corner
   deck's transient within 1e-5 of its current.

Settling read from a coarse time grid
   With reltol 1e-3 and a 1 ns step limit, the whole-circuit run stepped over
   the end of the full-scale step in 1 ns steps, and the output showed a 6 LSB
   bump 4 ns after the edge that finer runs do not have. On a short run of the
   two steps alone at tt, reltol 1e-4 with a 0.1 ns limit gave 4.31 ns, reltol
   1e-3 gave 3.84 ns with a 0.25 ns limit and 5.07 ns with 0.5 ns. At reltol
   1e-3 a node near 2.9 V may carry about 3 mV of error, four LSB of the
   differential output. The whole run at reltol 1e-4 did not finish in 30
   minutes, and d_cosim cannot run a second transient in the same ngspice
   session (the co-simulator then reports zero ports). The function bench is
   therefore a command bench with two runs: the code run at reltol 1e-3 with a
   1 ns limit, which reads only settled levels and averaged power, and a
   settling run at the project's reltol of 1e-4 with a 0.1 ns limit.

The same-die sentinels let another die through
   The linearity bench compared the rank-1 unit's current in its two decks to
   1e-3. A deck that drew another die would still pass that about one time in
   twenty, because a unit's mismatch σ is about 0.7 %. The same die repeats to
   about 1e-5 there (largest 1.1e-5 in 14 runs at the three corners), because
   the static deck adds the unit on top of the units before it and the corner
   deck averages a transient at reltol 1e-3, so the tolerance is now 5e-5.
   The model agreement bench's two decks differ only in their gate drive, and
   their sentinels were equal to the last printed digit in every run, so their
   tolerance is now 1e-6.

The unit-error guard counted a failed read
   unit_error counted a unit as read after its ``let``, whether the let had
   worked or not. With one source renamed, the run printed ``read = 63`` and a
   worst unit error of 991.8 LSB from the index left in the vector. Each
   reading now starts at −1 A and counts only if the let changed it. The same
   broken deck now prints ``read = 62`` and keeps the failing 100 LSB.

The level shifters were never timed with the widest supply split
   No corner or crossing paired AVDD 3.6 V with DVDD 1.08 V, where the clock
   block's and the drivers' cascodes have DVDD of gate drive against pull-ups
   at 3.6 V. The crossing slow_cold_split (ss, −40 C, 3.6 V and 1.08 V, wcs)
   now runs with the others, and the stress bench prints the time from each
   CLK fall until the toggling driver's master latch is written
   (shift_delay_ns) and what is left of the 5 ns half period
   (shift_margin_ns).

Independent PWL gate sources tripled the tone's time points
   The first core runs replayed each cell's gate waveforms as independent PWL
   sources. Every corner of such a source is a breakpoint, and the cut edges
   put about fifty distinct corners at each CLK edge, so a 16-code pilot took
   7,846 time points and 20,014 Newton iterations. The sources are now
   behavioural ``pwl(time, ...)`` expressions, which set no breakpoints: the
   same pilot took 2,619 time points and 5,921 iterations, and its samples
   moved by at most 1.1 mV of a 0.77 V swing. ngspice carries such an
   expression along its last segment past its last point, so every source
   ends with a second point 1 ms later at its last level.

The whole-circuit gate run cost a quarter of the bench
   At the header's reltol of 1e-4, six CLK cycles of the whole circuit took
   10,274 Newton iterations (about 320 CPU-seconds on a loaded machine). At
   reltol 1e-3 and four cycles, with the on and off edges taken at the third
   and fourth rises, it takes 3,841. The crossing instants moved by at most
   11 ps, nearly the same for every cell, and the mean gap between on and off
   crossings by 0.4 ps.

A row on one mismatch sample
   signoff runs a row on mismatch samples only from two samples up, and one
   tone on transistors already takes most of the dynamics bench's
   20 CPU-minutes. The bench therefore writes its own header from the
   corner's, with the kit's mismatch sections and seed 1, which is the header
   that signoff writes for sample 1, and its rows run at tt without samples.

The model's record was a rotation of the transistors'
   The model testbench starts its record 64 codes into the looped file, so the
   first dynamics run fitted the model's residual at a latency of 29.8 ns, the
   end of its search, and read a model residual spur of −69.0 dBc against the
   transistors' −84.4 dBc. The bench now rotates the codes it writes, and fails
   when a fitted latency sits at the end of its search. On the same record the
   model then read −85.3 dBc.

A slower driver edge did not move the residual
   The first fault planted for the dynamics rows made every driver's SWP
   pull-up a quarter, an eighth or a sixteenth of its width. At a sixteenth
   the 50 % crossing of a rising output step came 0.57 ns after a falling
   one, yet the short tone's residual spur moved only from −71.4 to
   −69.8 dBc. The output steps settle late but carry their charge on time:
   with both switches off, the cascode discharges the switch pair's common
   node, and the switch that opens late recharges it from its output. Fitted
   per code, the area of the error moved by the equivalent of only 0.08 ns.
   The planted fault is now a wiring fault of the switch block (unit 31's
   OUTN switch drains into OUTP), which the short tone reads at −43.6 dBc.

The code run takes trtol 7
   XSPICE devices force ngspice's trtol to 1, and the function bench's code
   run spends most of its time stepping the clock tree and the 67 retimers.
   Two runs of the function bench at tt on the same tree (commit 5394174),
   one with ``set xtrtol=7`` in the code run, printed the same code errors
   (0), settling (4.4453 ns, from the settling run, which keeps its
   tolerance), decoder power (0.9410 mW), LSB (0.79988 mV), rest drift and
   TABLE_OK. The analog power moved from 9.4541 to 9.4764 mW and the power row
   from 10.3951 to 10.4174 mW, 0.022 mW or 1.4 % of its 1.60 mW margin. That is
   inside the 2 % of margin that the plan allows, so the code run now takes
   trtol 7. Both runs shared a loaded machine, where the bench took 2,042 and
   1,469 CPU-seconds.

Sign-off time
-------------

A DC point cost forty Newton iterations
   A DC point of the steering core that switched one unit took about 40 Newton
   iterations, at about 7 ms each, 85 % of it in the PSP device load. The kit's
   PSP models come through OSDI without voltage limiting, so when a cell's
   gates swing by the whole supply, Newton's first steps take the switch pair's
   common node and the outputs far out, and the switch walks out of deep
   cut-off over many iterations. Some points never converge and fall back to
   gmin stepping, which costs hundreds. On the 27 C trim sweep at slow_cold
   sample 4 (64 points, 3,087 iterations at the linearity bench's settings)
   none of reltol 1e-3, abstol 1e-10, vntol 1e-5, itl2 of 500, the sparse
   solver, half steps with both gates high, or a gate ramp of two or four
   sub-steps brought the count down by more than a fifth. A unit alone with
   ideal bias took 22 to 47 iterations for each swap. Smooth changes, a supply
   or IREF sweep, took one or two a point. With both outputs held by voltage
   sources the same sweep took 1,506 iterations and no gmin stepping.

   The static decks now solve each point twice: once with the outputs held
   near their level by a switched conductance, which keeps the switching local,
   and once released onto the loads, which is a smooth change. The linearity
   sweep at slow_cold sample 4 took 3,614 iterations for 143 codes, against
   6,539 for the same codes without the holds, with no gmin stepping. The
   levels agree within 1e-8 LSB. At the header's reltol of 1e-4 a weakly tied
   node lagged from point to point by up to 6e-5 LSB, so these decks run at
   reltol 1e-6, which costs about 5 % more iterations.

The 27 C trim stays a natural-order sweep
   A zero-volt meter in each unit's drain (``tarseq_steering_metered``, the
   same core with each unit's drain on two ports) reads all 63 unit currents
   in one operating point, as a tester reads each unit with its output held.
   At slow_cold sample 4 those currents agree with the steps of the 27 C
   natural sweep within 5e-6 (relative standard deviation) and give the same
   AFPS order. At tt samples 1 to 3 the order first differs at step 4, 15 and
   24, because a sweep's step moves the unit's current off one output and onto
   the other, which a meter on one side does not see (2.4e-6 apart). The
   tables then differ, and with them the dynamics bench's residuals: its model
   residual margin moved from −0.51 to −0.75 dB, against the 0.05 dB that 2 %
   of its margin allows. The trim is therefore still the natural-order sweep
   on the loads, now held then released at each code. Its steps agree with the
   old sweep's within 1.6e-7 and gave the same ranks at every run compared
   (linearity at slow_cold sample 4, tt sample 1 and fast_hot sample 1; the
   block runs at tt sample 1 and slow_cold sample 2). The meters stay for the
   model's unit currents with the outputs held, and for the linearity bench's
   third sentinel.

The linearity bench as DC points
   The programmed sweep was a 16 µs transient through the co-simulated decoder
   with a 200 ns hold a code, 94 s of the bench's 150 s, and its ideal gates
   crossed at mid-rail, which gave the deck a 28 ns tail that the circuit does
   not have (design review C3). The decoder now takes the table through its
   serial port in Icarus (benches/decoder_states_tb.sv), reads it back, and
   gives T and B at each code of the sweep. The deck applies those states as
   DC points, held then released, after the natural sweep: codes 0 to 1008 in
   the natural order, then 1008 down to 0 in the programmed order, then codes
   1 to 15, so each point switches one unit or a few LSB cells. Below code 16
   no unit is on in either order, so the natural transfer takes its LSB steps
   from the programmed sweep. The bench now prints ``table_ok`` from the
   decoder run in place of the transient's ``table_ok_v``, and
   ``sentinel_metered_ua``, twice the rank-1 unit's metered current at the
   corner, which the two other sentinels must match within 5e-5.

   The comparison below takes the figures before from the clean-clone
   ``.ci/run`` of 2996017 and after from that of df196d3. The binding margins
   are those of slow_cold sample 4, the worst sample: 2 % is 0.0077 LSB of
   INL and 0.0059 LSB of DNL. Over all 30 runs the largest moves were
   0.0044 LSB of INL (slow_cold sample 7, 0.2258 to 0.2302) and 0.0003 LSB of
   DNL. The AFPS ranks of all 30 runs, and of the nine model_agreement runs,
   were the same as before.


   .. list-table::
      :header-rows: 1

      * - Figure
        - slow_cold 4, before
        - after
        - tt 1, before
        - after
        - fast_hot 1, before
        - after
      * - inl_lsb
        - 0.3656
        - 0.3656
        - 0.2013
        - 0.2012
        - 0.1798
        - 0.1799
      * - dnl_lsb
        - 0.4547
        - 0.4550
        - 0.3020
        - 0.3020
        - 0.2675
        - 0.2676
      * - inl_natural_lsb
        - 0.5641
        - 0.5641
        - 0.5899
        - 0.5899
        - 0.5170
        - 0.5170
      * - trim_unit_dnl_lsb
        - 0.2685
        - 0.2685
        - 0.2313
        - 0.2313
        - 0.2384
        - 0.2384
      * - trim_predicted_msb_inl_lsb
        - 0.1421
        - 0.1421
        - 0.1227
        - 0.1227
        - 0.1257
        - 0.1257
      * - sentinel_corner_ua
        - 31.51254
        - 31.51233
        - 32.28791
        - 32.28769
        - 32.27671
        - 32.27690
      * - dnl_carry_rest_lsb
        - 0.1456
        - 0.1459
        - −0.0810
        - −0.0810
        - −0.0761
        - −0.0762
      * - simulation_cpu_s
        - 137.2
        - 42.9
        - 155.4
        - 47.9
        - 143.4
        - 38.5

   The ranks, the worst DNL code and unit, the unit's corner and trim errors
   and sentinel_static_ua are unchanged at all three. The corner sentinel of the
   transient read 0.2 nA above the DC level, the tail that C3 describes.

The model benches' block and transfer decks
   The block deck of the model benches now holds the outputs at every point:
   the sentinels, each LSB cell alone, the output slopes, and every unit on
   OUTP, where the metered core reads the 63 unit currents. With the units
   on OUTN the meters differed from the old per-cell steps by 4.8e-6; on
   OUTP by 1.3e-7. The transfer deck keeps the plain core, so its sentinels
   also show the metered core to be the same die (they agree within 6e-8),
   and solves each of its 192 codes held and then released, in an order that
   goes up one segment and down the next, so that a change of segment
   switches one unit. At tt sample 1 on the schematics the transfer deck took
   6,054 iterations against 19,795 for the same order without the holds, in
   which 36 points fell back to gmin stepping.

   In the two clean-clone runs the spectrum bench printed the same figures at
   all nine runs. In model_agreement every move of inl_difference_lsb was
   5e-6 LSB or less except at fast_hot sample 1, where it fell from 0.000381 to
   0.000133 LSB, more than the 0.00019 LSB that 2 % of its margin to the
   project's 0.01 LSB allows. The bench of 2996017, run again at that sample
   with its static decks at reltol 1e-6, gave 0.000137 LSB at the same code
   (800), so the earlier figure carried the old transfer sweep's solver error
   at reltol 1e-4, and the new one is the better reading. model_rout_mohm
   moved by up to 0.3 % (slow_cold sample 3, 59.75 to 59.56 MΩ), and the
   bench took 8.2 CPU-minutes over its nine runs against 19.5.

Settling from a replay of the gates
   The settling run stepped the whole circuit by full scale at a 0.1 ns step
   limit, 6,008 time points and about 9 CPU-minutes a corner. Settling now
   comes from the steering core and loads replaying every cell's gate
   waveforms, as in the dynamics bench, from a whole-circuit gate run at the
   same corner (tarseq/gate_run.py, shared by both benches). The first replay
   cut each edge at 6 ns and 1 mV, as the dynamics bench does, and lost the
   output's kick when CK falls near 6.7 ns (0.38 LSB at tt in the whole
   circuit). A cut at 9.5 ns kept it, but at fast_hot read 7.24 ns, because in
   the dynamics bench's data pattern the data changes 5.2 ns after the on edge
   and every master latch then kicks the gates by 0.63 LSB. The settling gate
   run therefore holds the data after each kept edge (pattern 0, 0, 1, 1, 0,
   edges 2 and 4) and keeps the waveforms from −0.5 to 9.5 ns within 0.1 mV.
   The replay then shows a kick of 0.25 to 0.31 LSB against 0.37 to 0.42 in
   the whole circuit. The clean-clone ``.ci/run`` of 2996017 (before) and of
   df196d3 (after) gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - before
        - after
        - move against 2 % of the margin
      * - settle_ns, tt
        - 4.4453
        - 4.4426
        - −0.0027 against 0.111 ns
      * - settle_ns, slow_cold
        - 5.2693
        - 5.2566
        - −0.0127 against 0.095 ns
      * - settle_ns, fast_hot
        - 3.8603
        - 3.8468
        - −0.0135 against 0.123 ns
      * - rest_drift_lsb, tt, slow_cold, fast_hot
        - 0.00005, 0.00007, 0.00006
        - 0.00007, 0.00008, 0.00011
        - no limit
      * - lsb_mv, every corner
        - 0.79988, 0.87031, 0.73480
        - the same
        - no limit

   The gate run takes about 140 CPU-seconds and the replay 31 at tt, against
   about 540 for the settling run.

The table check window clocked the whole analog clock tree
   In the code run the 13 CLK cycles after SLOAD rises took 1,619 of the run's
   6,325 time points, because CLK also drives the clock block and the 67
   retimers. The code is 0 throughout the window, so the drivers have nothing
   to retime. The analog CLK now stands still in the window, and the decoder
   is clocked there by a digital clock from the vector source, ORed with the
   bridged analog clock (``d_or``, 5 ps, after a 5 ps bridge, so the
   decoder's clock delay stays 10 ps). The window now takes 138 points and the
   code run 4,876. In the two clean-clone runs the code errors (0), the
   analog power (9.4764, 8.0220 and 11.3326 mW at tt, slow_cold and fast_hot,
   within 0.0001 mW), the LSB and TABLE_OK stayed the same. The decoder's
   power rose from 0.9550 to 0.9630 mW, and the power row from 10.4314 to
   10.4394 mW (0.5 % of its margin), with the CRC-16's larger decoder, which
   the function bench's synthesised netlist carries. The bench took 716 to
   720 CPU-seconds a corner in the run of df196d3 against 1,207 to 1,258.

The own-command checks took three minutes each
   A planted fault on an own command runs the command once clean and once
   with the fault. ``make model-agreement-check`` now compares the 64 MSB
   codes and code 1023, which is enough to see a unit current that the model
   does not keep: 25 CPU-seconds, with the faults at 0.1407 and 0.0842 LSB
   against 0.01. ``make dynamics-check`` plays one cycle in 20 codes: about
   75 CPU-seconds alone (104 with eight runs at once), with the clean residual
   at −69.89 dBc, unit 31 drained into OUTP at −44.43 dBc and the model with
   its units at the mean 11.61 dB below the transistors. ``make model-check``
   takes 8 CPU-seconds and reads the cascode-gate fault at 0.8605 mA and
   1.621 MΩ.

The dynamics tone is fixed at 224 codes
   The bench took the longest record whose pilot-estimated iterations fit
   66,000, and 224 codes at 293.3 a code sat 0.4 % under it, so a small change
   of the circuit would have moved the record and the residual figures with
   it (design review C4). The record is now fixed at 224 codes and 11 cycles,
   and the pilot, the record's own first 16 codes, only checks the estimate
   against the line. Note that the estimate runs low: the tone itself took
   82,335 iterations, 25 % more than 224 times the pilot's rate, and the
   estimate now sits 0.56 % under the line (65,632), so the drawn core's extra
   parasitics may well stop the bench there.

The sign-off still takes 0.56 of its CPU time
   Attempt 1 of the budget part's line. The clean-clone ``.ci/run`` of
   df196d3 took 27.3 minutes and 123.7 CPU-minutes against 42.0 and 220.0
   for 2996017, run one after the other on this 8-core machine: a wall ratio
   of 0.650 against its line of 0.70, and a CPU ratio of 0.562 against 0.50,
   13.7 CPU-minutes over. By bench the run spent 35.6 CPU-minutes on
   function (the code run alone about 540 CPU-seconds a corner), 22.1 on
   linearity, 13.8 on dynamics, 9.7 on spectrum, 8.2 on model_agreement and
   30.8 on the rest of the configuration: the stress bench about 7 (2.4
   minutes a corner), the decoder flow about 10, the decoder bench 1.3 a run
   with two more runs for its faults, and the own-command fault checks
   about 6.5. Leads that were measured but not taken in this attempt:

   * The natural order's MSB levels from the metered unit currents in place
     of the natural DC sweep: 42 % fewer iterations in the linearity sweep,
     about 3.5 CPU-minutes over 30 runs, with the natural INL moving by up
     to 3e-4 LSB at the three samples tried.
   * The model's gate drive run at reltol 1e-3, as the whole-circuit gate
     run: about 27 CPU-seconds a spectrum run today.
   * The serial shift of the code run (about 870 of its 4,876 time points,
     some 100 CPU-seconds a corner), which could be cut by fewer digital
     events a bit or by shifting the frame inside the co-simulation.
   * A shorter dynamics-check tone, and a gate run of four CLK cycles for the
     settling replay.
   * The stress bench at reltol 1e-3: at fast_hot, run alone on the deck of
     the run of df196d3, it took 85 s against 145 s (4,070 Newton iterations
     against 7,190), with lv_settled_v and hv_settled_v the same, lv_peak_v
     1.3460 against 1.3448 V (1.2 mV, against the 5.1 mV that 2 % of its
     margin allows), lv_time_above_ns 13.98 against 13.51 and
     shift_margin_ns 2.376 against 2.38. The other two corners were not run.

   Together these come to about 13 CPU-minutes, at the line itself, so the
   next attempt also needs the decoder flow, the decoder bench or the serial
   shift inside the co-simulation to leave a margin.

The natural order's MSB levels from the metered units
   The linearity bench's sweep solved the natural order at the corner (64
   codes, each held and then free) before the programmed codes. The units
   deck already meters every unit's current at the corner with all units on
   OUTP, so the natural order's MSB levels are now code 0 of the programmed
   sweep plus twice the running sum of those currents, and its LSB steps are
   the programmed sweep's, as before. The meters hold the outputs at one
   level, so the output resistance's share of each step is left out. The
   sweep at slow_cold sample 4 fell from 3,614 to 2,096 Newton iterations.
   sentinel_static_ua, the rank-1 unit's step in the natural sweep, would
   now be the metered sentinel itself, and is no longer printed; the metered
   sentinel and the programmed sweep's still come from the deck's two runs
   (review case V7). Runs of the bench before (df196d3's clean-clone run)
   and after (the bench of 3faf4ca alone on the same headers):

   .. list-table::
      :header-rows: 1

      * - Figure
        - slow_cold 4, before
        - after
        - tt 1, before
        - after
        - fast_hot 1, before
        - after
      * - inl_lsb, dnl_lsb
        - 0.3656, 0.4550
        - the same
        - 0.2012, 0.3020
        - the same
        - 0.1799, 0.2676
        - the same
      * - inl_natural_lsb
        - 0.5641
        - 0.5644
        - 0.5899
        - 0.5898
        - 0.5170
        - 0.5169
      * - dnl_unit_corner_lsb
        - 0.3091
        - 0.3090
        - −0.2210
        - −0.2210
        - −0.1914
        - −0.1914
      * - dnl_carry_rest_lsb
        - 0.1459
        - 0.1460
        - −0.0810
        - −0.0810
        - −0.0762
        - −0.0762

   Every other figure, the ranks and the sentinels were the same.
   inl_natural_lsb has no limit; its largest move is 3e-4 LSB. Over all 30
   runs, in the clean-clone runs of df196d3 and 0622871, inl_lsb, dnl_lsb and
   the ranks were the same, inl_natural_lsb moved by at most 3e-4 LSB, and
   the DNL parts (dnl_unit_corner_lsb, dnl_unit_drift_lsb and
   dnl_carry_rest_lsb) by at most 1e-4 LSB.

The code run's reset and serial load
   After reset the code run clocked the whole circuit for four CLK cycles
   before the serial load, which took 80 CPU-seconds at tt with the operating
   point. The first CLK rise sets every driver's latches from the decoder's
   zero outputs. The other three, which clock the decoder's reset
   synchroniser, now come from the digital clock alone, as in the table
   check window, with CLK low from 10 ns on. Every digital event is a time point of
   the whole circuit, so each serial bit is now set at the SCLK fall before
   its rise, which leaves two events a bit. The code run at tt fell from
   21,993 to 20,255 Newton iterations and from 4,876 to 4,534 time points.
   The bench run alone at all three corners, and the clean-clone run of
   0622871, which also leaves out the dummies (below), printed the same code
   errors, powers and TABLE_OK as the run of df196d3 to every digit.

The code run at reltol 2e-3
   The code run reads each level 20 ns after its code is registered and the
   power averaged over five full-scale steps, and ran at reltol 1e-3. At
   2e-3 it took 15,291 Newton iterations at tt against 20,255. The code
   run's figures, run alone at each corner on the headers of 0622871's
   clean-clone run (the code run of 41f83a2 against that run; the
   clean-clone run of 41f83a2 printed the same figures):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 1e-3
        - 2e-3
        - slow_cold, 1e-3
        - 2e-3
        - fast_hot, 1e-3
        - 2e-3
      * - power_analog_mw
        - 9.4764
        - 9.4907
        - 8.0220
        - 8.0525
        - 11.3327
        - 11.3529
      * - power_mw
        - 10.4394
        - 10.4537
        - 8.9850
        - 9.0155
        - 12.2957
        - 12.3159

   The power row is set at tt only, where the move of 0.014 mW is 0.9 % of
   its 1.56 mW margin. The code errors (0), the decoder's power (0.9630 mW)
   and TABLE_OK were the same at every corner.

The settling gate run starts one CLK cycle later
   The settling gate run played the pattern 0, 0, 1, 1, 0 and kept the
   rises 2 and 4. It now plays 0, 1, 1, 0 and keeps rises 1 and 3: rise 1 is
   the first after a CLK fall. The gate run at tt fell from 5,205 to 4,322
   iterations. settle_ns moved from 4.4426 to 4.4432 ns at tt, from 5.2566 to
   5.2565 at slow_cold and from 3.8468 to 3.8449 at fast_hot, against 0.111,
   0.095 and 0.123 ns that 2 % of their margins allow. lsb_mv was the same,
   and rest_drift_lsb moved only at fast_hot, from 0.00011 to 0.00012 LSB
   (it has no limit). The same change in the dynamics bench's
   gate run was tried and not taken: there the first rise after a fall moved
   the mid-scale up glitch's peak from 0.555 to 0.961 LSB and the 15-to-16
   glitch's peak from 2.326 to 2.389 LSB, although its two rows moved by
   0.01 dB or less, so its gate run keeps rises 2 and 3.

The drawn array's dummies in runs without mismatch
   The extracted array holds 72 dummies with their drain, gate, source and
   bulk all on AVSS, an eighth of the steering core's devices. They carry
   no current and no charge that changes, but PSP evaluates each at every
   Newton iteration. Where the header takes no mismatch library, which is
   the function bench's case, the bench now leaves them out of a copy of the
   netlist (``cells_active.spice``, with a first line that says so). With a
   mismatch sample they stay: the kit draws each device's parameters as the
   netlist expands, and at slow_cold sample 4 the units deck with each dummy
   replaced by a subcircuit of resistors that calls ``agauss`` no times,
   four times (in one expression or in four) or eight times metered unit
   currents 0.34 to 0.55 µA (2 to 3.4 %) away from the die with its dummies,
   another die each time. The settling run at tt gave the same settle_ns,
   lsb_mv and rest_drift_lsb with and without the dummies.

The stress bench ends at 35 ns
   The stress deck ran to 45 ns and read its figures from 15 ns on. It now
   ends at 35 ns: two CLK cycles, one period of the data, in which the
   toggling driver switches up at the rise at 15 ns and down at the rise at
   25 ns. The deck of df196d3's run, cut at 35 ns and run at each corner,
   printed the same lv_settled_v, lv_peak_v, hv_settled_v, shift_delay_ns
   and shift_margin_ns at all three. lv_time_above_ns, the time above
   1.32 V in the window, fell with the window at fast_hot from 13.507 to
   9.007 ns, 45 % of the window in both; it has no limit.

The decoder flow on one thread
   The flow ran with two threads a step. On one thread the placement, the
   clock tree, the global and detailed routes and the final DEF and netlist
   came out byte for byte the same, and the SPEF the same but for its date,
   so every slack is the same. The flow took 535 CPU-seconds against 686 and
   8.8 minutes of wall time against 7.4, off the sign-off's longest chain.
   The timing sessions of both corners run on one thread too.

The decoder bench's code sweeps
   Each of the bench's 46 code sweeps worked out every code's expected units
   and switched current from the table, 63 ranks at a time, twice for each
   of 1,024 codes. It now works out the units and the MSB units' current for
   each of the 64 MSB values once a sweep, and each code takes its own, then
   adds its LSB cells in the same order as before. A run fell from 78 to
   36 s, with the same checks; the two planted decoder faults still fail it
   (45,453 and 5,968 failures).

Leads tried in the second attempt and not taken
   * The model's gate drive run at reltol 1e-3 (spectrum and dynamics-check)
     halved its iterations but moved the fitted delays by up to 10 ps and
     the off time constant by 2 % at fast_hot sample 1; the on and off
     delays moved apart by 3.3 ps. SFDR stayed the same, but the delays
     feed the model, so the run keeps reltol 1e-4.
   * The linearity bench as one ngspice run, which called the bench back
     between the trim and the programmed sweep and set each unit's threshold
     in the decoder's T on a source of its own: the same figures, but at
     slow_cold sample 4 its run took 34.1 s against 33.5 s for the two runs
     it replaced.
   * A dynamics-check tone of 16 codes in place of 20 took 44 s against
     42 s, because the run's fixed parts dominate.
   * A larger iteration limit a time point (itl4 of 40) left the code run's
     rejected time points the same.

The sign-off at 0.44 of its CPU time
   Attempt 2 of the budget part's line, with every change above. The
   clean-clone ``.ci/run`` of 41f83a2 took 22.8 minutes and 101.4
   CPU-minutes, and ran between two runs of 2996017, each with nothing else
   loading the machine:

   .. list-table::
      :header-rows: 1

      * - Run (start, UTC)
        - Wall
        - CPU
        - Ratios of 41f83a2 to it, wall and CPU
      * - 2996017 (17:27)
        - 50.7 min
        - 264.0 CPU-min
        - 0.450, 0.384
      * - 41f83a2 (18:29)
        - 22.8 min
        - 101.4 CPU-min
        -
      * - 2996017 (18:52)
        - 42.1 min
        - 230.6 CPU-min
        - 0.542, 0.440

   The run of 2996017 earlier in the day (42.0 minutes, 220.0 CPU-minutes)
   gives 0.543 and 0.461. The machine's speed moved from run to run: the
   dynamics bench's tone, the same deck in all of them, took 484, 597, 590,
   649, 442 and 502 s in the runs of 2996017, df196d3, 0622871, 2996017,
   41f83a2 and 2996017, in that order, and in the run of 0622871, which
   differs from 41f83a2 only by the code run's reltol, the model_agreement
   runs took 30 % longer than in the run of df196d3 for the same iteration
   counts. The ratios are therefore good to about a tenth, and every pair
   measured holds both lines. The run of 0622871 took 27.7 minutes and
   120.7 CPU-minutes. Every printed figure of the run of 41f83a2 equals that
   of 0622871 but the code run's power, and those of 0622871 equal the run
   of df196d3's but the moves listed above.

Real-number model
-----------------

Icarus read the model's array of cell currents as a syntax error
   The array was first named ``cell``, which is a reserved word of Verilog
   configurations. Icarus also refused a method call inside an index
   (``key.substr(...).atoi()``), an associative array of seen names and a
   string parameter handed down to a child. The model now parses names with
   ``$sscanf``, marks the names seen in a bit vector, and takes its parameter
   file only from the plusarg ``+model_parameters``.

Every module of the model file ran as a top level
   Without ``-s``, Icarus elaborates each module that nobody instantiates as a
   root. The static testbench then also ran ``tarseq_model`` itself, which
   stopped at its missing settling parameters. Every model testbench is
   compiled with ``-s`` and its own name.

The settling fit read a step that never happened
   In two of nine spectrum runs (tt sample 1, fast_hot sample 3) the driver's
   latches came out of the operating point already high. The first CLK rise
   then left the output where it was, and the fit of that flat record gave a
   delay of −0.7 ns and a time constant of 2.2 ns. The settling deck now sets
   the latches low with one CLK rise before the two steps, and the fit fails
   unless the two steps have opposite signs and sizes within 25 % of each
   other.

The transfer sweep passed through gmin stepping
   In the model agreement bench's transistor deck, 39 of the 192 DC points went
   through dynamic gmin stepping, which made that sweep take about 64 s of the
   bench's 100 s. Raising ``itl2`` to 400 took 183 s and left the count at 39.
   The cause and its cure are under "A DC point cost forty Newton iterations"
   below: every code is now solved with the outputs held and then released,
   and no point of the sweep falls back to gmin stepping.

A switching delay at or above the CLK period skipped edges
   The first model delayed the summed output level by one fitted delay after
   each CLK rise, with a wait inside the edge's process. A delay of a period
   or more made the process miss the next rise, so that code never reached
   the output and nothing stopped the run. Every cell now starts its own move
   at its rise plus its delay, keeps the move before it until then, and the
   model measures the time between consecutive rises and stops with a fatal
   error when any delay reaches it.

The first rise after the operating point switched 4 ps late
   To save one CLK cycle, the gate drive run first set the driver's slave
   latch with ``.ic`` and took the on edge at the first rise. That edge
   crossed 4.3 ps later than an edge taken at the CLK period, because the
   clock block had not seen a falling edge before it. The run now starts with
   CLK high and the master set off by ``.ic``, so CLK falls once before each
   kept rise, and the edges agree with a three-rise run within 0.2 ps.

The per-cell model took eight times as long as the single pole
   The first per-cell model summed the rested cells again over all 67 every
   time a cell started or ended a move, and a 4,096-code tone took 25 s
   against 3.4 s. The rested sums are now kept by adding and taking away one
   cell at a time, and a cell rests 21 time constants into its move, within
   1e-9 of its state.

Parameter names parsed wrongly in Icarus
   Icarus's ``$sscanf`` takes underscores into a ``%d`` field, so
   ``unit1_2_a`` would read as unit 12, and ``case`` on a string never
   matches a literal. The model reads the digits of a cell name by hand,
   compares names with ``==``, refuses leading zeros, and stops on any line
   that is not a name and a number.

The fit run's step limit moves the fitted delay by 11 ps
   At the 100 ps step limit the fit of tt sample 1 gave the units' on delay as
   0.8913 ns and time constant as 0.4312 ns, and a run at 20 ps gave 0.8799 ns
   and 0.4403 ns, at four times the CPU time. The on and off figures moved
   together, so their difference, which is what distorts a tone, held within
   0.2 ps. The limit stays at 100 ps, the same as the dynamics bench's
   transistor runs that the model is compared with.

The model agreement row could not fail
   On nine runs the model and the transistors agreed within 0.00077 LSB, and
   the specification's 0.2 LSB also passes a model whose units all carry their
   mean current (0.123 LSB). The bench now prints the difference to six
   decimals, and a project row holds it to 0.01 LSB, 13 times the worst of
   the nine runs and under a tenth of one unit's σ (0.11 LSB). Two planted
   faults in the parameter writer, every unit at the mean and units 10 and 40
   exchanged, read 0.141 LSB and 0.084 LSB. A fault in signoff reruns its row
   at every corner and sample, so these two run as an own command
   (``make model-agreement-check``): the bench's own function on the
   schematics at tt and sample 1. A model with its conductance terms at zero
   still agrees within 0.0004 LSB, because at DC into 400 Ω the output
   resistance moves the INL by less than that, so no agreement row sees those
   terms. model-check holds the output resistance instead.

The model check held the output resistance at 3.3 V
   The output-resistance row is set at AVDD 3.0 V, but model-check read the
   model's output resistance from its block runs at the corner's 3.3 V. It now
   runs the held block runs again at each supply of the row's ``at``, read
   from the locked row, and holds the lowest result. On the schematics at tt
   the model reads 63.90 MΩ at 3.0 V, against 66.66 MΩ at 3.3 V. The
   cascode-gate fault still fails on both, 0.8606 mA and 1.621 MΩ.

Decoder flow
------------

Detailed routing stalled on the mux cells' pins
   At 45 % utilisation and a placement density of 0.60, the detailed router's
   first pass took 5.8 CPU-minutes and left 1,813 violations, most of them on
   the Metal2 pin vias of the dense a22oi and a221oi cells. A utilisation of
   35 to 40 % with cell padding still left about 1,600, and keeping those
   cells out of synthesis made it worse (2,043). A larger global-routing
   adjustment on Metal2 and Metal3 halved the count. One access point a pin
   (``-min_access_points 1``, for the detailed router in DETAILED_ROUTE_ARGS
   and for global routing in a pre-route hook, since the flow has no variable
   for it there) brought detailed routing to about 1.5 CPU-minutes and
   routed clean after six iterations. The flow now runs at 40 % utilisation,
   a density of 0.50 and one site of padding.
