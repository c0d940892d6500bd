Design notes
============

Each entry is a design failure met while building Tarseq, with its cause and the
fix that was made. No locked limit is missed on the schematic or on the drawn
array, so no attempts on one are recorded yet.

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

The transfer sweep passes through gmin stepping
   In the model agreement bench's transistor deck, 39 of the 192 DC points go
   through dynamic gmin stepping, which makes that sweep take about 64 s of the
   bench's 100 s. Raising ``itl2`` to 400 took 183 s and left the count at 39,
   so the sweep was left as it is. The sentinel agrees within 1e-4 and the
   model agrees within 0.001 LSB at every sample, so the stepping does not move
   the levels by a figure that the row can see.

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
