Tarseq 10-bit 100 MS/s current-steering DAC
============================================

Every table and plot below comes from one sign-off run, the ``signoff run
signoff/tarseq.toml`` inside the ``.ci/run`` of commit c5d3632 on a clean clone
(8-core machine, 22 December 2026), unless its caption names another source.

Description
-----------

Tarseq is a 10-bit, 100 MS/s current-steering DAC IP on IHP SG13G2. The six MSBs
drive 63 thermometer units of 16 µA and the four LSBs a binary array of 1, 2, 4
and 8 µA, so the full-scale current is 1.024 mA, steered between two outputs
with on-chip loads. The units are small, and their random errors are cancelled
by after-fabrication programmable switching (AFPS). Each part's unit currents
are measured once at test, a greedy search puts the units in an order that
keeps the running INL small, and the host loads that order into the decoder's
table through a serial port after every reset. The analog part runs on AVDD
with sg13_hv devices, and the decoder on DVDD with sg13_lv devices and sg13g2
standard cells.

Features
--------

* 10 bits at 100 MS/s, one CLK cycle of latency
* 1.024 mA full scale, differential, into two on-chip loads of 400 Ω (rppd)
  and 1 pF (MIM)
* AFPS switching order loaded through a serial port (SCLK, SDI, SLOAD, SDO)
  and checked on chip (its length, a CRC-16, zero pad bits and the permutation)
  before it is used
* INL of 0.75 LSB or less after programming, from −40 to 125 C
* AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V
* Full scale set by a 64 µA reference current

Block diagram
-------------

::

                        DVDD                              AVDD
                 ┌───────────────┐  T[62:0]  ┌──────────┐  ┌──────────┐ SWP, SWN ┌──────────────┐
    CODE[9:0] ──▶│ decoder       │  B[3:0]   │ level    │  │ retimer  │─────────▶│ 63 MSB units │ OUTP ──┬── 400 Ω ── AVDD
    CLK ────────▶│               │──────────▶│ shifters │─▶│ and      │          │ 4 LSB cells  │────────┴── 1 pF ─── AVSS
    RST_N ──────▶│ rank table    │           └──────────┘  │ driver   │          │              │ OUTN ──┬── 400 Ω ── AVDD
    SCLK, SDI ──▶│               │                         └────▲─────┘          │              │────────┴── 1 pF ─── AVSS
    SLOAD ──────▶│ serial port   │                              │ CK, CKB        └──────▲───────┘
                 │               │                              │                       │ VBN, VBC
    SDO ◀────────│               │                       ┌──────┴──────┐         ┌──────┴───────┐
    TABLE_OK ◀───└───────────────┘           CLK ───────▶│ clock block │         │ cascode bias │◀── IREF (64 µA)
                                                         └─────────────┘         └──────────────┘

The decoder registers CODE on the rising CLK and compares CODE[9:4] with the
rank of each MSB unit in its active table. Unit u is on when CODE[9:4] is at
least rank(u), and the four LSBs pass straight through. The thermometer and
binary controls are registered on the falling CLK, shifted to AVDD, and
captured by one retimer a cell on the next rising CK, so every cell switches
about 1 ns after that CLK edge. Each cell's driver makes complementary gate
levels whose crossing keeps at least one switch of the pair on. The bias block
makes VBN and VBC from IREF with a replica of four units, so a unit carries a
quarter of IREF.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Pin
     - Type
     - Supply
     - Function and levels
   * - CODE[9:0]
     - in
     - DVDD
     - Straight binary code, sampled on the rising CLK. CMOS levels, 0 to DVDD.
   * - CLK
     - in
     - DVDD
     - Sample clock, 100 MHz, 0 to DVDD. Drives the decoder and the clock
       block, which shifts it to AVDD for the retimers. The benches drive it
       through 50 Ω with 0.1 ns edges.
   * - RST_N
     - in
     - DVDD
     - Asynchronous reset, active low. Loads the natural order, clears the
       shift register and drops TABLE_OK.
   * - SCLK
     - in
     - DVDD
     - Serial clock. SDI is shifted in and counted on its rising edge while
       SLOAD is low and the synchronised SLOAD has fallen. In a read, each
       rising edge moves SDO to the next bit of the frame.
   * - SDI
     - in
     - DVDD
     - Serial data.
   * - SLOAD
     - in
     - DVDD
     - Low to shift a frame. High after a frame to check it and copy it to
       the active table. High with no bit shifted since it last fell to read
       the active table back at SDO.
   * - SDO
     - out
     - DVDD
     - In a read, the frame of the table in use, CRC first, one bit for each
       rising SCLK edge. Otherwise the last bit of the shift register.
   * - TABLE_OK
     - out
     - DVDD
     - High while a checked, programmed table is active. Low after reset and
       during a load. Low after a rejected or abandoned load, with the
       previous table still in use (the natural order if none was loaded
       since reset). A read leaves it as it was.
   * - IREF
     - in
     - AVDD
     - Reference current, 64 µA into the pin from a source to AVDD. The pin
       sits at the bias diode's level (about 1.04 V at fast_hot). Full scale
       is nominally 16 times IREF and is characterized at 64 µA only.
   * - OUTP, OUTN
     - out
     - AVDD
     - Current outputs, each with its on-chip 400 Ω to AVDD and 1 pF to AVSS.
       An output falls from AVDD by about 0.41 V at full scale (1.024 mA ×
       400 Ω at tt). Code 1023 steers 1023 µA to OUTP and code 0 steers it
       to OUTN, so the differential output V(OUTN) − V(OUTP) rises with the
       code.
   * - AVDD
     - supply
     -
     - 3.0 to 3.6 V. Analog core, retimers, drivers, clock block and loads.
   * - DVDD
     - supply
     -
     - 1.08 to 1.32 V. Decoder, and the DVDD side of the level shifters and
       the clock block.
   * - AVSS
     - supply
     -
     - Quiet ground. The source arrays, the bias with its decoupling and the
       load capacitors return here, and it takes every substrate tap and
       NMOS body.
   * - DVSS
     - supply
     -
     - Switching return of the drivers and the clock block (NMOS sources
       only). Join it to AVSS off the converter, at the package or board
       ground, and not through the core.

Conversion timing
-----------------

A code set up before rising CLK edge n is registered on that edge and reaches
the outputs about 1 ns after edge n + 1, where the settling time is measured.
The routed decoder is timed for a CLK period of 10 ns and an SCLK period of
20 ns, with CODE and SDI changing between 0.1 ns and 2.0 ns after the rising
edge of their own clock, and a 5 % derate at its slow and fast corners.

Serial load
-----------

The switching order travels as a frame of 400 bits, 50 bytes: a CRC-16 first,
then six pad bits that must be zero, then the image of 63 ranks of six bits
each. The rank of unit u is the code segment at which the unit turns on, and a
valid image holds every rank from 1 to 63 exactly once. Every field goes MSB
first, and the ranks run from unit 62 down to unit 0. A byte-wide host sends
the frame as 50 bytes, the MSB of each byte first: two bytes of CRC, then a
byte whose top six bits are the pad bits, and last a byte that ends with the
rank of unit 0. SCLK may pause between bytes, or between any two bits, for as
long as the host likes, with or without CLK.

The CRC is CRC-16/XMODEM (polynomial x^16 + x^12 + x^5 + 1, register from
zero, no reflection, no final XOR) of the 48 bytes after it, the pad bits and
the ranks, so a host can take it from a library routine (Python's
``binascii.crc_hqx(data, 0)``). The CRC of the natural order is 0x0605.
``tarseq-afps --bits`` writes the whole frame.

The check finds every error of up to three bits and every error of an odd
number of bits in the frame, because the CRC has a Hamming distance of 4 over
its 400 bits. It also finds every burst of up to 16 bits in send order, and
every exchange of two ranks. Any frame whose length is not exactly 400 bits is
rejected by the bit count, and a pad bit that is not zero by its own check.

A load runs as follows:

1. With SLOAD low, shift in the 400 bits on SDI, one on each rising SCLK edge.
2. Raise SLOAD. The shift register and the bit count now hold still, so a
   stray SCLK edge cannot change the frame under check. CLK must run during
   the load. SLOAD is synchronised to CLK, the checker marks eight ranks and
   takes 48 bits into the CRC each cycle, and a valid frame is copied to the
   active table, which takes 11 CLK cycles in all.
3. Keep SLOAD high for at least 13 CLK cycles, then read TABLE_OK. High
   means that the new table is active. An earlier poll can still see the
   previous table's TABLE_OK.
4. Drop SLOAD. Wait four CLK cycles before the next SCLK edge, because the
   shift register is released only once the synchronised SLOAD has fallen.

::

    SCLK      _|‾|_|‾|_ ... _|‾|______________________________________________________|‾|_
    SDI       X crc[15] X crc[14] X ... X r0[0] X
    SLOAD     __________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________
    CLK       _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|
                                                |<-  13 CLK cycles  ->|<-  4 cycles ->|
    TABLE_OK  old =====================================\_____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
                                                                      ^ TABLE_OK read here

A frame is loaded only when four things hold: exactly 400 bits were shifted
in since the synchronised SLOAD last fell (or since reset), the CRC matches,
the pad bits are zero, and the ranks are a permutation of 1..63. The port counts the bits
that it shifts, not SCLK edges. An SCLK edge shifts and counts nothing while
SLOAD is high and until the synchroniser has seen SLOAD fall, two to three CLK
cycles after the pin. Edges in the first two CLK cycles after SLOAD falls are
therefore ignored, an edge later in the four-cycle wait may or may not be
taken, and with CLK stopped after SLOAD falls no edge is taken until CLK runs
again. A frame shifted in with CLK stopped is counted as usual. Every load or
read that the synchroniser sees ends the frame, whatever its outcome, so the
next load needs a whole new frame. A SLOAD pulse that starts and ends while
CLK is stopped is never seen and ends nothing.

A short or long frame, a CRC that does not match, a pad bit set, a rank of 0
or a repeated rank rejects the load. The table that was active stays active and TABLE_OK
stays low. Dropping SLOAD before the copy abandons the load with the same
result. Note that TABLE_OK low therefore does not mean the natural order. To
recover, the host sends the whole frame again and raises SLOAD.

Read-back
~~~~~~~~~

SLOAD raised with no bit shifted since SLOAD last fell, or since reset, is a
read, not a load. No check starts, and TABLE_OK and the active table keep
their values. A read runs as follows:

1. Four CLK cycles or more after SLOAD last fell, raise SLOAD without shifting
   any bit.
2. Keep SLOAD high for four CLK cycles. SDO then shows the first bit of the
   frame of the table in use, its CRC's bit 15.
3. Sample SDO, then give a rising SCLK edge, 400 times. Each rising edge moves
   SDO to the next bit in send order, so the host reads the CRC, the pad bits
   (zero) and then the ranks of units 62 down to 0, as a load sends them. SDI
   is ignored, and the edges are neither shifted nor counted. SDO reads 0
   after the 400th edge.
4. Drop SLOAD, which ends the read, and wait four CLK cycles before the next
   SCLK edge.

::

    SLOAD     ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________
    CLK       _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|
                 |<- 4 cycles ->|                                   |<- 4 cycles ->|
    SCLK      __________________________|‾|_|‾|_ ... _|‾|_|‾|______________________|‾|_
    SDO       shift register ===X crc[15] X crc[14] X ... X r0[0] X 0 X shift register
                                        ^ sampled before each rising edge

After reset the frame read back is the natural order's, with CRC 0x0605. After
a good load it is the frame that was loaded, and after a rejected load that of
the table still in use. Outside a read, SDO shows the last bit of the shift
register, which is the first bit sent once a whole frame is in.

RST_N low loads the natural order (rank(u) = u + 1) with its CRC, clears the
shift register and the bit count, and drops TABLE_OK, so a frame cut by a
reset is rejected until it is sent again whole. The CLK domain leaves reset on
the second CLK edge after RST_N rises, and the first SCLK edge must come at
least four CLK cycles after RST_N rises. The table is held in flip-flops, so
the host keeps the frame and loads it again after every power-up and reset.

Programming at test
-------------------

Each part is measured once, at 27 C with AVDD at 3.3 V and DVDD at 1.2 V:

1. Reset the part, so that it runs the natural order, in which code 16(u + 1)
   turns on unit u.
2. Measure the differential output current IOUTP − IOUTN at the 64 codes 0,
   16, 32, ..., 1008. Its 63 steps are the currents of units 0 to 62, in any
   consistent unit.
3. Write them to a file, one a line with unit 0 first, and run
   ``tarseq-afps currents.txt --ranks ranks.txt --bits bits.txt`` (or
   ``python3 -m tarseq.afps``). bits.txt holds the 400 bits of the frame in
   send order, the CRC-16, the six pad bits and then the 378 bits of the
   ranks, one a line.
   The tool prints unit_dnl_lsb, the largest unit error, and msb_inl_lsb, the
   INL that the order leaves at the MSB codes. ``--order`` writes the units in
   switching order.
4. Store bits.txt with the part and load it as in the serial load above.

The search follows the greedy sequence of Zeng and Chen, "New Sequence
Switching and Layout Technique for High-Speed High-Accuracy Current-Steering
DACs", Section II. It starts with the unit whose error is nearest half the
largest one and then picks, at each step, a unit whose error drives the running
INL back toward zero, which keeps the INL between DNL/2 and DNL. For example,
units of 16.4, 15.9, 15.75, 16.15 and 15.8 µA have errors of +0.4, −0.1,
−0.25, +0.15 and −0.2 LSB. The search switches units 4, 0, 2, 1 and 3, and the
running INL is −0.2, +0.2, −0.05, −0.15 and 0 LSB.

The order is measured at 27 C and held fixed over supply and temperature. The
characteristics below include the drift of the unit errors from the 27 C
measurement to each corner.

Electrical characteristics
--------------------------

Min and Max are taken over the corners and mismatch samples of the run. Typ
is the tt figure, or the median of the tt samples, and a row measured at one
point gives Typ alone. The Limit column holds the locked limits of the
sign-off, and a stretch row gates nothing. The Source column says what was
simulated.

* Drawn core: transistors, with the five drawn blocks (MSB sources and
  switches, LSB array, bias, loads) from their extracted layouts (capacitance
  only, with the resistance of the drawn AVSS returns in series) and the
  drivers and clock block as schematics with estimated wire loads, on their own
  switching return. Where a bench needs the decoder, it runs in ngspice through
  d_cosim.
* Schematic: the driver and clock block as schematics.
* Model: the real-number model, with its parameters from block runs at the
  same corner and sample.
* Logic (RTL): the decoder's self-checking testbench in Icarus Verilog.
* Routed decoder: the decoder after the kit's OpenROAD flow.

.. include:: datasheet/characteristics.rst

The power row is set at tt only. The printed figures give the same activity at
the other corners. The decoder's share is OpenSTA's figure with the typical
Liberty at every corner. No noise figure is given, because no bench estimates
one.

Dynamic performance
-------------------

The dynamics bench times the converter on transistors at tt, on mismatch sample
1, with the drawn core extracted. A whole-circuit run of four CLK cycles gives
every cell's switch-gate waveforms, and the steering core and loads then replay
them at reltol 1e-4. The table below gives its figures at the corner and
sample of the run named at the head of this datasheet.

.. list-table:: Steps and tone on transistors (tt, sample 1)
   :header-rows: 1
   :widths: 40 14 14 14 14

   * - Step
     - Settling to 0.5 LSB, ns
     - Glitch, pV·s
     - Glitch, LSB·ns
     - Glitch peak, LSB
   * - 0 to 1023
     - 4.45
     - reference
     - reference
     - reference
   * - 1023 to 0
     - 4.46
     - reference
     - reference
     - reference
   * - 511 to 512
     - 1.81
     - 1.90
     - 2.38
     - 3.38
   * - 512 to 511
     - 1.82
     - −1.88
     - −2.35
     - 3.39
   * - 15 to 16
     - 1.89
     - 2.16
     - 2.70
     - 3.53
   * - 16 to 15
     - 1.74
     - −1.68
     - −2.10
     - 3.06
   * - 256 to 768
     - 4.03
     - −1.33
     - −1.67
     - 5.06
   * - 768 to 256
     - 4.35
     - 1.71
     - 2.14
     - 2.71

Settling is timed from the CLK edge. The glitch impulse is the net area, over
8 ns from the edge, of the gap between a step and the full-scale step of the
same direction scaled to the same size, so a step that only repeats the
full-scale response has none. One LSB is 0.799 mV of differential output.
During the full-scale steps the bias's ground moves against the array's
sources by at most 30.5 µV.

A coherent tone of 11 cycles in 224 codes (4.911 MHz) at
100 MS/s gives an SFDR of 72.6 dBc in the first Nyquist zone, where ideal
10-bit levels of the same codes give 73.1 dBc. A record this short is
limited by its own quantisation, so the residual, the output less the ideal
levels of the same codes with offset, gain and latency fitted, shows the
converter's own errors: its largest spur is −78.0 dBc of the tone. The
real-number model on the same codes gives 72.7 dBc and a residual spur
of −77.5 dBc.

The model's SFDR includes each cell's static current and output conductance,
and its delay and time constant for turning on and for turning off, so it sees
the distortion of an on/off asymmetry and of a skew between cells. It leaves out
the glitches of charge injection and clock feedthrough at the switches, the
code-dependent coupling between the drain tracks of the drawn array, the
nonlinearity of the output capacitance, and bounce on the supplies and the bias
lines. The SFDR row of the characteristics, on 4,096 codes through the model at
every corner, is therefore held against this tone on transistors: the model's
residual may be no more than 3 dB below the transistors'.

Typical performance curves
--------------------------

.. figure:: datasheet/linearity.png

   Static INL and DNL of the sample with the largest INL of the run, in the
   natural order and after programming, with the 0.75 LSB limits dashed.
   Drawn core.

.. figure:: datasheet/settling.png

   Full-scale steps of the whole circuit at the three corners, each followed by
   100 ns with CLK stopped. The error is in the LSB of each corner's own rested
   span, from the rising CLK edge, and the legend gives each step's settling
   time to 0.5 LSB. Drawn core.

.. figure:: datasheet/spectrum.png

   Output spectrum of a tone of 199 cycles in 4096 codes at 100 MS/s, in the
   first Nyquist zone, at tt, sample 1. Model.

.. figure:: datasheet/model_agreement.png

   Static INL of the model and of the transistors at three codes of every MSB
   segment (0, 7 and 15 within the segment), at tt, sample 1. Model against
   drawn core.

.. figure:: tarseq_msb_sources.png

   Drawn MSB source array, each quarter device coloured by its unit and the
   dummies grey. Layout from ``make layout``, not from the sign-off run.

.. figure:: tarseq_msb_switches.png

   Drawn switch block, 63 tiles of cascode and switch pair under the OUTP and
   OUTN buses, the D pins at the right edge. Layout from ``make layout``.

.. figure:: tarseq_lsb_array.png

   Drawn LSB array, its four quarters in a ring of dummies. Layout from
   ``make layout``.

.. figure:: tarseq_bias.png

   Drawn bias, the replica and cascode branch in a ring of dummies beside the
   decoupling capacitors. Layout from ``make layout``.

.. figure:: tarseq_load.png

   Drawn loads, two interleaved rppd pairs and two MIM capacitors. Layout from
   ``make layout``.

.. figure:: tarseq_decoder_routed.png

   Routed decoder. Layout from ``make decoder-flow``, not from the sign-off
   run.

How the figures were made
-------------------------

The sign-off run is ``signoff run signoff/tarseq.toml``, which simulates every
analog bench at the three corners of the table above, with fixed mismatch seeds
where a row asks for samples. The linearity bench measures each sample's units
at 27 C, runs the search, loads the order through the serial port and sweeps
the codes at the corner, as a part is programmed at test and then used. ``make datasheet`` then runs
``python3 -m tarseq.datasheet build/signoff/tarseq`` (set ``SIGNOFF_RUN`` for
another run folder). The script reads the run's table of row values, the
printed figures in each bench's log, the linearity curves of the sample with
the largest INL, the function bench's settling records, and the model's
spectrum and INL comparison at tt sample 1. It takes the corners and limits
from the sign-off configuration and its locked limits, and writes
characteristics.rst and the four plots into doc/datasheet/. A missing or
unreadable input stops it with an error, so a table or plot is never left
empty.
