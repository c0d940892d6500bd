# Tarseq

Tarseq is a 10-bit, 100 MS/s current-steering DAC IP on IHP SG13G2 for industrial and
automotive controllers, where it synthesises sensor excitation and actuator waveforms.
The six MSBs drive 63 thermometer units of 16 µA and the four LSBs a binary array of 1, 2, 4
and 8 µA, so full scale is 1.024 mA into an on-chip 400 Ω and 1 pF load on each output.
The units are small, and their random errors are cancelled by after-fabrication programmable
switching (AFPS): each unit is measured once at 27 C, a greedy search orders the units so that
the running INL stays between DNL/2 and DNL, and the decoder applies that order from a table
loaded through a serial port. The analog part runs on AVDD (3.0 to 3.6 V, sg13_hv devices), the
logic on DVDD (1.08 to 1.32 V, sg13_lv devices and sg13g2 standard cells), from −40 to 125 C.

```
 CODE[9:0] ─▶┌───────────────┐ T[62:0] ┌──────────┐ ┌─────────┐ SWP/SWN ┌──────────────┐ OUTP ─┬─ 400 Ω ─ AVDD
 CLK ───────▶│ decoder (SV)  │ B[3:0] ▶│ level    │▶│ AVDD    │────────▶│ 63 MSB units │──────┴─ 1 pF ── AVSS
 SCLK/SDI ──▶│ rank table,   │────────▶│ shifters │ │ retimer │         │ 4 LSB cells  │ OUTN ─┬─ 400 Ω ─ AVDD
 SLOAD ─────▶│ serial port   │ DVDD    └──────────┘ │ + driver│         └──────┬───────┘      └─ 1 pF ── AVSS
 SDO ◀───────└───────────────┘            CLK ─▶ clock block ─▶ CK/CKB      VBN, VBC ▲
                                          IREF (64 µA) ─▶ wide-swing cascode bias ───┘
```

## Results

The figures come from `.ci/run` on a clean clone of commit c5d3632 with an empty HOME,
where all six configurations ended SIGNOFF PASS, with every row met and every planted fault
caught (9 of 9 in signoff/tarseq.toml, and the layout faults of signoff/msb_sources.toml and
signoff/msb_switches.toml). The commits after c5d3632 let the layout scripts share the
array's site and their drawing helpers (every GDS the same, compared shape by shape), bring
two fault patches to that code, add the bounce to the datasheet's printed figures, and
update the documents. A clean-clone run of 1a1a517, the last of them to change more than
documents, was green at 01:39 UTC on 22 December (25.8 minutes, 108.5 CPU-minutes), with
every row figure and every printed figure of the benches compared the same. The run uses the kit's PSP models at the three locked corners: tt (3.3 V,
27 C), slow_cold (ss, 3.0 V, −40 C, wcs passives) and fast_hot (ff, 3.6 V, 125 C, bcs
passives). The five drawn blocks (MSB sources and switches, LSB array, bias, loads) are
simulated from their extracted layouts (capacitance only) in every bench, with the
resistance of their drawn returns in series. The drivers and the clock block are schematics
with estimated wire loads. Linearity and the unit error are the worst of ten mismatch
samples at each corner, and the model rows the worst of three. Full scale, output
resistance, settling, power and the stress rows run without mismatch, on the nominal die,
so their figures leave the units' random errors out. The dynamics rows run once, at tt on
mismatch sample 1.

The last column gives the figures of the clean-clone run of 41f83a2, in which only the MSB
source array was drawn, at tt, slow_cold and fast_hot. doc/design_notes.rst gives the cause
of every row that moved by more than a tenth of its limit (INL stretch, DNL, output
resistance, SFDR, the model's residual margin).

| Row | Limit | tt | slow_cold | fast_hot | Netlist | Only the array drawn |
|---|---|---|---|---|---|---|
| Code errors of the whole circuit (function_typical, function) | 0 | 0 | 0 | 0 | drawn core | 0, 0, 0 |
| Settling of a full-scale step to 0.5 LSB, ns | ≤ 10 | 4.46 | 5.33 | 3.87 | drawn core, steering core replaying the whole circuit's gate waveforms | 4.44, 5.26, 3.84 |
| Power at 100 MS/s, full-scale steps, mW (analog + decoder) | ≤ 12, tt only | 10.51 (9.55 + 0.96) | 9.06 | 12.36 | drawn core | 10.45, 9.02, 12.32 |
| INL after programming, LSB (inl; inl_stretch ≤ 0.5) | ≤ 0.75 | 0.395 | 0.431 | 0.343 | drawn core | 0.333, 0.366, 0.283 |
| DNL after programming, LSB | ≤ 0.75 | 0.536 | 0.590 | 0.456 | drawn core | 0.410, 0.455, 0.343 |
| INL in the natural order, LSB (printed beside) | none | 1.120 | 1.248 | 0.938 | drawn core | 0.683, 0.755, 0.578 |
| Full scale, mA | 0.9728 to 1.0752 | 1.0248 | 1.0249 | 1.0253 | drawn core | 1.0242, 1.0240, 1.0250 |
| Output resistance at AVDD 3.0 V, MΩ | ≥ 2 | 58.2 | 56.4 | 59.5 | drawn core | 59.4, 57.0, 61.7 |
| Worst unit error of the drawn array, LSB (unit_error) | ≤ 0.75 | 0.303 | 0.337 | 0.254 | extracted array, bias and switches schematic | 0.303, 0.337, 0.254 |
| Largest settled lv terminal voltage, V (lv_settled) | ≤ 1.32 | 1.20 | 1.08 | 1.32 | schematic (driver, clock block) | 1.20, 1.08, 1.32 |
| Largest instantaneous lv terminal voltage, V (lv_peak) | ≤ 1.6 | 1.239 | 1.144 | 1.345 | schematic (driver, clock block) | 1.239, 1.144, 1.345 |
| Largest settled hv terminal voltage, V (hv_settled) | ≤ 3.6 | 3.3 | 3.0 | 3.6 | schematic (driver, clock block) | 3.3, 3.0, 3.6 |
| Model INL against the transistors' INL, code by code, LSB (model_agreement, 3 samples) | ≤ 0.2 | 0.000367 | 0.000721 | 0.000320 | model against drawn core | 0.000376, 0.000773, 0.000339 |
| The same, held to the project's limit (model_agreement_project) | ≤ 0.01 | 0.000367 | 0.000721 | 0.000320 | as above | as above |
| SFDR, 4.86 MHz tone at 100 MS/s, dBc (sfdr, stretch, 3 samples) | ≥ 62 | 76.29 | 78.08 | 74.62 | model | 82.21, 81.53, 82.18 |
| Residual spur of a 4.91 MHz tone on transistors, dBc (dynamics_residual_spur, sample 1) | ≤ −62 | −77.98 | | | drawn core, steering core replaying the whole circuit's gate waveforms | −84.05 |
| Model's residual spur less the transistors', same codes, dB (dynamics_model_residual) | ≥ −3 | 0.48 | | | model against the row above | −0.51 |
| Decoder bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL and model in Icarus | 0, 0 |
| Decoder setup and hold slack at its slow and fast corners, 5 % derate, ns | ≥ 0 | 1.489, 0.061 | | | routed decoder, OpenSTA | 1.489, 0.061 |
| Decoder routing violations | 0 | 0 | | | routed decoder | 0 |

The drawn blocks' own rows are in the section Drawn blocks.

The three stress rows, the unit_error row, model_agreement_project and the two dynamics rows
are the project's own, not the specification's. The full_scale bench also prints, from the
drawn array's ports only:

| Figure (full_scale bench) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Unit source VDS − VDsat, worst unit, V (review R4 asks ≥ 0.2) | 0.422 | 0.386 | 0.492 |
| Worst LSB cell weight error against the mean MSB unit, % | 0.114 | 0.172 | 0.055 |
| Drop on the drawn array's AVSS return, from its sources to the AVSS pin, mV | 0.091 | 0.091 | 0.091 |

The power row is set at the typical corner only. At fast_hot the same activity draws
12.36 mW, which no row judges. The decoder's 0.963 mW is OpenSTA's figure with the typical
Liberty at every corner. At fast_hot the lv devices see 1.32 V settled, exactly DVDD, and
are above 1.32 V for 9.0 ns of the stress bench's 20 ns window (lv_time_above_ns),
mostly by a few millivolts of coupling on nodes at DVDD, and at most 1.345 V. The stress
bench also times the level shifting, from each CLK fall until the toggling driver's master
latch is written: 2.56, 3.07 and 2.62 ns at tt, slow_cold and fast_hot, which leaves 2.44,
1.93 and 2.38 ns of the 5 ns half period (shift_margin_ns).

The model's parameters from the block runs of sample 1 (spectrum and model_agreement
benches):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model full scale, mA | 1.0261 | 1.0264 | 1.0265 |
| Model output resistance with every cell on one output, MΩ | 65.5 | 59.4 | 75.1 |
| Units' on and off delay from the CLK edge, ns | 0.864, 0.875 | 1.069, 1.081 | 0.845, 0.852 |
| Units' on and off time constant, ns | 0.450, 0.463 | 0.541, 0.547 | 0.365, 0.385 |
| LSB cells' on and off delay from the CLK edge, ns | 1.023, 1.039 | 1.212, 1.236 | 1.011, 1.023 |

With only the array drawn (41f83a2) the units' on and off time constants were 0.431 and
0.434 ns at tt and 0.347 ns both at fast_hot, and the LSB cells' delays 0.969 and 0.983 ns
at tt. The drawn switch block makes the units turn off slower than they turn on, and the
drawn LSB array makes the LSB cells later (design notes).

The SFDR of the model's 4,096-code tone is set by quantisation: the same tone through ideal
10-bit levels gives 82.1 dBc, so the model's 74.6 to 79.1 dBc are its own distortion, mostly the
second harmonic of the units' on and off asymmetry. The cascode-gate fault
(tests/faults/cascode_gate.patch) takes full scale to 0.846 to 0.922 mA, and signoff
catches it on the full_scale row, and again through `make model-check`, where the model's
full scale reads 0.861 mA and its output resistance 1.62 MΩ. The bias-replica fault
(tests/faults/bias_replica.patch), the replica's fourth row drawn as dummies and left out of
the schematic, takes full scale to 1.365 to 1.367 mA.

The dynamics bench (tt, sample 1, drawn core) gives these steps on transistors. The
glitch is the net area, over 8 ns from the CLK edge, of the gap between a step and the
full-scale step of the same direction scaled to its size. One LSB is 0.799 mV. The last
column gives the glitches with only the array drawn (41f83a2).

| Step | Settling to 0.5 LSB, ns | Glitch, pV·s | Glitch, LSB·ns | Glitch peak, LSB | Glitch, LSB·ns, only the array drawn |
|---|---|---|---|---|---|
| 0 to 1023, 1023 to 0 | 4.45, 4.46 | reference | reference | reference | reference |
| 511 to 512, 512 to 511 | 1.81, 1.82 | 1.90, −1.88 | 2.38, −2.35 | 3.38, 3.39 | 1.16, −1.23 |
| 15 to 16, 16 to 15 | 1.89, 1.74 | 2.16, −1.68 | 2.70, −2.10 | 3.53, 3.06 | 1.43, −1.05 |
| 256 to 768, 768 to 256 | 4.03, 4.35 | −1.33, 1.71 | −1.67, 2.14 | 5.06, 2.71 | −0.41, 0.83 |

The drawn LSB array doubled the carries' glitches: with its schematic in its place they come
back to 0.99 and −1.10 LSB·ns (design notes). Its tone of 11 cycles in 224 codes (4.911 MHz)
gives an SFDR of 72.64 dBc on transistors, against 73.06 dBc for ideal 10-bit levels of the
same codes and 72.67 dBc for the model, so a record this short is set by its own
quantisation. The residual, the output less the ideal levels, has its largest spur at
−77.98 dBc of the tone (39.7 MHz), and the model's at −77.51 dBc, against −84.05 and −84.57
dBc with only the array drawn. The bench also prints the largest move of the voltage
between the bias's AVSS and the array's sources during the full-scale steps: 30.5 µV
(bounce_uv). Planted faults show that both residual rows can fail, and the sign-off caught
both: unit 31's OUTN switch wired to OUTP (tests/faults/switch_drain.patch) and the model
with every unit at the mean (tests/faults/model_units_mean.patch). Both run through `make
dynamics-check`, which simulates the schematics of every block. In the run of c5d3632 the
first read −44.61 dBc in the short tone and the second put the model's residual 12.94 dB
below the transistors'.

The decoder is routed by the kit's OpenROAD flow (flow/tarseq_decoder, `make decoder-flow`)
on a die of 495 µm × 495 µm at 40 % utilisation, 5,055 cells after the flow's synthesis, and timed
with OpenSTA on the routed database, one corner's Liberty at a time
(slow_1p08V_125C and fast_1p32V_m40C). In the run of 41f83a2 the setup slack is 1.489 ns
at the slow corner and the hold slack 0.0605 ns at the fast corner. The flow's own final
report of that run lists the recovery of a T flop's reset, released by the reset
synchroniser, as its worst setup-side check and the CODE input into its register as its
worst hold check. The CRC-16 grew the decoder from 4,607 cells, and the hold slack was
0.0604 ns before it, since the new logic is not on that path. Two limits of this timing are known. Both corners use the flow's one nominal RC
extraction, and the Liberty comes from the kit while the cell LEF and GDS are the flow's
own platform copies, one kit revision older.

![Routed decoder](doc/tarseq_decoder_routed.png)

The five drawn blocks pass their own configurations (see Drawn blocks). The six corner
crossings outside CI, run on an earlier commit with only the array drawn, are in
doc/crossings.rst.

## Drawn blocks

Five of the seven analog blocks are drawn, each by a short KLayout script in layout/ with the
kit's PCells, and `make layout` draws them all into build/gds. Each has its own configuration
of kind analog in signoff/ with DRC (the kit's KLayout deck), LVS, extraction and one row on
the block alone, and the benches of signoff/tarseq.toml simulate their extracted netlists
(capacitance only). The drivers and the clock block are still schematics with estimated wire
loads. The figures are from the clean-clone run of c5d3632, each row the worst of its corners
and samples.

| Block | Size, µm | Area, µm² | Wiring, fF | LVS | Row of its own configuration | Limit | Worst (where) |
|---|---|---|---|---|---|---|---|
| tarseq_msb_sources | 134.6 × 164.3 | 22,103 | 12,197 | 252 devices, 65 ports | unit_error, LSB | ≤ 0.75 | 0.337 (slow_cold, sample 8) |
| tarseq_msb_switches | 27.0 × 220.9 | 5,969 | 1,181 | 189 devices, 193 ports | switch_cell_rout, MΩ | ≥ 128 | 3,941 (slow_cold) |
| tarseq_lsb_array | 48.6 × 40.3 | 1,955 | 136 | 24 devices, 13 ports | lsb_weights, LSB | ≤ 0.14 | 0.094 (slow_cold, sample 1) |
| tarseq_bias | 98.5 × 77.4 | 7,625 | 231 | 30 devices, 5 ports | bias_unit, % | ≤ 2 | 0.95 (slow_cold, sample 1) |
| tarseq_load | 57.2 × 45.4 | 2,596 | 36 | 6 devices, 4 ports | load_match, % | ≤ 1.3 | 0.93 (slow_cold, sample 9) |

The five rows are the project's own, and each configuration gives the reason for its limit.
switch_cell_rout asks one cell for 64 times the specification's 2 MΩ, since 64
unit-equivalents share the output. lsb_weights holds each LSB bit against the block's own mean
quarter to the error budget's 0.14 LSB. bias_unit is the current that VBN and VBC set in a
unit, off 16 µA, with 2 % of the full-scale window. load_match is the difference of the two
loads. The kit gives rppd a sheet mismatch that leaves the two 23.6 µm² loads a σ of about
0.44 % however they are placed, so its limit is three times that.

### MSB source array

`make layout` runs layout/tarseq_msb_sources.py with the kit's nmosHV PCell and writes
build/gds/tarseq_msb_sources.gds. The 252 quarters sit on a 16 × 16 grid inside a full ring
of dummies, and each unit's four quarters are placed at (x, y), (−y, x), (−x, −y) and (y, −x)
about the centre. That cancels every linear gradient and the xy and x² − y² parts of a
quadratic one. The radial part is left as a static error, which the 27 C measurement sees,
so the AFPS order compensates it in the INL but not in the DNL. The four corner sites are
spare dummies. Each quarter's drain runs on its own Metal3 track, the full height of its
column, to a Metal4 channel where the unit's four tracks join on pin Du. AVSS returns
through TopMetal1 column straps and a collector bar to the AVSS pin. tests/test_layout.py
reads the GDS and checks the placement, which LVS cannot see. The array has 12.2 pF of
extracted wiring, about 341 fF on each D port, most of it coupling between neighbouring
drain tracks, and its planted layout fault is caught by LVS.

![Drawn MSB source array](doc/tarseq_msb_sources.png)

### Switches

Each of the 63 cells is one tile repeated by a loop: a single diffusion holding the OUTP
switch, the two-finger cascode and the OUTN switch, with its own tap. The OUTP and OUTN buses
run the column on TopMetal1, 4.4 µm wide (0.9 Ω end to end, 0.2 % of the load), and every
tile reaches them through the same via stack. The D pins sit on the block's right edge on
Metal4 at the array's 0.42 µm track pitch and in its order, so the two blocks abut at the
array's drain channel with no crossing, and the tracks fan out to the tiles without crossing
on any layer. VBC runs on Metal4 over an AVSS plate where the gate wires pass, and the D
wires leave the tiles on Metal3 over an AVSS sheet, because both the VBC rail and the drains
were kicked by the gate wires in the first drawing (design notes). The AVSS plates lie under
both buses and the AVSS rail beside them, so OUTP and OUTN each carry 83.5 fF of the block's
wiring. The tile's SWN head still sits beside the T and D strips where the SWP head has no
counterpart, and the units turn off 12 ps slower than they turn on (time constants at tt),
which sets the model's SFDR. tests/test_switch_layout.py checks the pin order, the pitch and
the abutment with the array. A planted layout fault, the OUTN stack of unit 31 one TopVia1
short of its bus (tests/faults/layout_switch_output.patch), is caught by LVS in
signoff/msb_switches.toml.

![Drawn switch block](doc/tarseq_msb_switches.png)

### LSB array

The LSB array's four quarters sit on sites of the MSB array's pitch and drawing, inside a ring
of dummies: bit 3 on the diagonal, so its two quarters centre on the group, bit 2 and the
quarter shared by bits 0 and 1 on the other two sites. The eight cascodes that split the
shared quarter are drawn alike in one column between dummies. The block sits at the array's
edge, and the error budget takes its offset from the array's centre as part of the LSB
array's error at a carry, which the 27 C measurement does not see. tests/test_lsb_layout.py
checks the grid and the centroids.

![Drawn LSB array](doc/tarseq_lsb_array.png)

### Bias and loads

The bias's 16 replica quarters and the cascode branch's four sit on the array's site pitch
and orientation inside a ring of dummies, with the cascodes, the PMOS mirror, the VBC diode
and the rppd above them. The two 2 pF MIM capacitors of VBN and VBC have their bottom plates on
the replica's AVSS, whose TopMetal1 pin continues the array's collector bar on the side that
faces the array. Each load is two parallel rppd segments, interleaved with the other load's
pair between end dummies, and the two 1 pF MIMs sit side by side with mirrored feeds.

![Drawn bias](doc/tarseq_bias.png)

![Drawn loads](doc/tarseq_load.png)

### Returns

The core has two grounds. AVSS is the quiet one: the source arrays, the bias with its
decoupling and the load capacitors return on it, and it takes every substrate tap and NMOS
body. DVSS is the switching return of the drivers and the clock block and reaches only their
NMOS sources. The capacitance-only extraction leaves the return metal out, so the generated
core (tarseq/core_netlist.py) wires each drawn return as a resistor:

| Return | Ω | From |
|---|---|---|
| Array's grid, the largest drop taken as if every unit saw it | 0.0859 | layout/tarseq_msb_sources.py |
| Array's strap from its collector bar to the AVSS pin | 0.0036 | layout/tarseq_msb_sources.py |
| Bias, from the collector bar to the replica's sources | 0.2264 | layout/tarseq_bias.py |
| LSB array, from the collector bar to its farthest quarter | 0.1313 | layout/tarseq_lsb_array.py, with 0.018 Ω estimated for the join |
| DVSS, drivers and clock block | 0.18 | estimated: TopMetal1 10 µm wide along a row of about 100 µm |

The bias and the LSB array join the array's collector bar, so VBN and its decoupling are
referred to the rail the unit sources sit on, and the 1.0 mA of the array crosses only the
grid between them (0.086 mV, 0.006 LSB at every carry at slow_cold). The function bench's
settling run and the dynamics bench print the largest move of the voltage between the bias's
AVSS and the array's sources during the full-scale steps (bounce_uv): 30.8, 29.2 and
22.5 µV at tt, slow_cold and fast_hot in the function bench, and 30.5 µV in the dynamics
bench (run of c5d3632). 30 µV on VBN would move every unit by 0.013 %, so the bounce is a
transient of about 0.14 LSB at full scale that settles with the steps.

## Real-number model

model/tarseq_model.sv is the converter in SystemVerilog with real outputs. The decoder
inside it is rtl/tarseq_decoder.sv itself, serial port included. Each of the 67 cells (63
units, then LSB bits 0 to 3) is retimed on the rising CLK, as its driver is, and then moves
its on-fraction toward its new state with its own delay and time constant, with separate
figures for turning on and turning off. The two output currents are the static load-line
solution of tarseq_model_levels, whose equations head the file, with each cell's current
weighted by its on-fraction: a cell adds its measured current to OUTP by that fraction and
takes it from OUTN, an on cell adds a conductance in proportion to its current and an off
cell a fixed one, and each output is solved on its load line.

A cell retimed to state s at the CLK rise t_e starts to move at t_s = t_e + d from the
fraction f_s it has then, and follows

    f(t) = s + (f_s − s) · exp(−(t − t_s) / τ),   t ≥ t_s

with d and τ its on figures when it turns on and its off figures when it turns off. The
model measures the time between consecutive CLK rises and stops with a fatal error when any
delay reaches it, because the cell would then be retimed again before its move had
started. It also stops on a missing, unknown or non-physical parameter and on any line of
the file that it cannot read. tarseq_model_levels alone takes a file with or without the
dynamic figures, so the decoder testbench can give it its own static files.

Every parameter comes from a block run that the bench makes at the same corner and sample
(tarseq/model_blocks.py), and the file model_parameters.txt holds them one name and value a
line:

| Parameter | Block run |
|---|---|
| unit0_a to unit62_a | Every unit on OUTP, both outputs held 0.2 V below AVDD, each unit read by a meter in its drain |
| lsb0_a to lsb3_a | Each LSB cell turned on alone, the outputs held, read at OUTP |
| base_p_a, base_n_a | The same run with every cell off |
| g_on_s_per_a, g_off_s | Slopes of OUTN's and OUTP's currents with every cell off, each output stepped ±0.2 V |
| load_p_ohm, load_n_ohm, hold_v, avdd_v | The loads' currents at the held level |
| unitU_on_delay_ns, unitU_off_delay_ns, lsbB_on_delay_ns, lsbB_off_delay_ns | The dynamic block run: the steering core and both loads, every cell's gates replayed from a gate drive, all units turned on and then off, then the four LSB cells on and off, one CLK period (10 ns) each. Each group's delay from the CLK edge is fitted on the differential output between 20 and 90 % of the step, and a cell's delay is its group's plus its own gate crossing less the group's mean crossing |
| unitU_on_tau_ns, unitU_off_tau_ns, lsbB_on_tau_ns, lsbB_off_tau_ns | The same run, the group's fitted time constant |

A gate drive gives every cell an on and an off waveform of its SWP and SWN gates, in ns
after the CLK rise that retimes the cell (tarseq/gates.py). The spectrum bench takes it from
one driver and the clock block and gives it to every cell, so its cells differ only between
the unit and LSB groups. The dynamics bench takes every cell's own waveforms from a
whole-circuit run. The dynamic block run checks each fitted step against the step that the
static parameters give, within 2 %, so a group that did not switch, or another die, stops
the bench.

The static decks and the dynamic block run expand the steering core and then both loads in
the same order as the compared transistor deck, so they draw the same die, and the static
decks print unit 0's and the 8 µA cell's current as a sentinel (review case V7). The model
agreement bench compares the model's INL with the transistors' at the 64 MSB codes and at
16k + 7 and 16k + 15, each as a DC operating point at the corner after the table found at
27 C, solved first with both outputs held and then on the loads. The spectrum bench plays a tone of 199 cycles in 4,096 codes (4.858 MHz) and takes
the SFDR from the model's output sampled 16 times a CLK period, in the converter's first
Nyquist zone.

The model's SFDR includes each cell's static current and output conductance, and its
delay and time constant for turning on and for turning off, so it sees the distortion of
an on/off asymmetry and of a skew between cells. It leaves out the glitches of charge
injection and clock feedthrough at the switches, the code-dependent coupling between the
drain tracks of the drawn array, the nonlinearity of the output capacitance, and bounce on
the supplies and the bias lines. The dynamics bench below holds the model's tone against
the transistors' to bound what is left out.

To run the model on its own, build it with `make model` (Icarus Verilog 13) and give it a
spectrum run folder of a sign-off, which holds the three input files:

    make model-run MODEL_RUN=build/signoff/tarseq/spec/spectrum/tt_sample_1

The spectrum testbench (build/model/model_spectrum.vvp) plays any record of codes in a loop
with `+codes=FILE +record=N`, where the file holds exactly N codes in hexadecimal, one a
line, and `+per_period=N` takes N samples a CLK period, N dividing 16. The record starts at
the falling CLK edge before its code at index 64, which reaches the cells at the CLK rise
15 ns later.

## Dynamics on transistors

A clocked cycle of the whole circuit costs about 18 CPU-seconds, so a tone through the
whole chain does not fit CI. The dynamics bench (tarseq/dynamics.py) works in two steps at
tt, on mismatch sample 1 with the drawn core:

1. A whole-circuit run of four CLK cycles, with every T and B input driven straight (0, 0,
   1, 0), keeps each cell's SWP and SWN waveforms at the switch block's ports around its on
   and off edges. It prints the gates' crossing instant from the CLK edge, its level and the
   slopes, and writes gates.csv with every cell's figures.
2. Runs of the steering core and both loads alone replay those waveforms at reltol 1e-4
   and a 100 ps step limit, with the table that the 27 C trim of the same die finds:
   full-scale steps, the 511 to 512 and 15 to 16 carries and a mid-scale step (256 to
   768), each way, and a coherent tone near 5 MHz. The steps print their settling time to
   0.5 LSB from the CLK edge and their glitch impulse, the net area over 8 ns of the gap
   between the step and the full-scale step of the same direction scaled to its size, in
   pV·s and LSB·ns, with its peak in LSB.

The tone is fixed at 11 cycles in 224 codes (4.911 MHz). A pilot of its first 16 codes
checks that the record's Newton iterations, at the pilot's rate, fit a line of 66,000, and
the bench fails with the pilot's figure if they do not, so a record that grew with the
simulator's iteration count cannot move the residual figures (review case C4). Its spectrum is taken
from the output sampled 16 times a CLK period, on time points that a marker source puts
exactly at the sampling instants, in the converter's first Nyquist zone. The bench also
takes the spectrum of the residual, the output less the ideal 10-bit levels of the same
codes, with offset, gain and latency fitted, so the quantisation of a short record drops
out. It prints the transistors' SFDR, the ideal levels' SFDR and the residual's largest
spur in dB of the tone, then the same for the model on the same codes with its parameters
from this bench's own block runs. Before the tone, the rested levels of the step run are
held to the static levels of the block runs, within 0.02 LSB, to show that the runs drew
one die.

The bench draws its mismatch sample itself, from the corner's header with the kit's
mismatch sections and seed 1, because signoff runs a row on mismatch samples only from two
samples up and one tone already takes the bench's time. Two project rows stand on it:
the transistors' residual spur at most −62 dBc (the specification's SFDR stretch figure,
on transistors), and the model's residual spur no more than 3 dB below the transistors'.
`make dynamics-check` runs a short version (a tone of one cycle in 20 codes on the
schematics, natural order, one driver's waveforms for every cell) for the planted faults.

## Error budget

`tarseq-budget` sizes the unit from the kit's mismatch parameters (A_VT 7 mV·µm, A_β 0.5 %·µm,
3 nm of W and L) and gm/ID from a unit-cell run at slow_cold. At the drawn quarter of
1.35 µm × 3.93 µm (21.2 µm² a unit) and gm/ID of 4.47 /V, the unit σ is 0.112 LSB, so the
worst of 10 × 63 units is expected near 3.3 σ = 0.36 LSB. The LSB array's error is common
to every carry and adds to the worst unit. From its quarters alone its σ is 0.105 LSB, and
a Monte Carlo of ten samples of both puts the expected worst carry DNL at 0.48 LSB. A unit
σ of 0.15 LSB alone would need 11.7 µm², and a worst carry DNL of 0.60 LSB (20 % under the
limit) 13.5 µm². We drew 21.2 µm², because the 14.1 µm² of the first cut reached 0.597 LSB
on the extracted array at slow_cold (design notes). Intrinsic accuracy for an INL
of 0.75 LSB at 99.7 % yield, found by Monte Carlo of the natural order, needs a unit σ of
0.056 LSB, or 85.8 µm² a unit, 4.0 times the drawn area (run of `make budget` on commit
d317db9). The LSB array sits at the array's edge, its quarters 98.7 µm from the array's
centre, while each unit's four quarters cancel a linear gradient. A current gradient of
1 %/mm therefore puts the LSB array's 15 LSB 0.015 LSB off the array's mean at every carry,
which the 27 C measurement does not see (`make budget` on commit c5d3632).

The worst DNL of the CI run breaks down as follows (linearity bench, slow_cold sample 2,
the carry to code 80, where unit 5 turns on):

| Part | Budget (DNL) | slow_cold | tt | fast_hot |
|---|---|---|---|---|
| Unit's own error at the 27 C trim | 0.60 with its drift | 0.275 | 0.283 | 0.291 |
| Drift of that unit from 27 C to the corner | | 0.041 | 0.000 | −0.056 |
| LSB array's error at the carry, with the AVSS drop | 0.14 + 0.01 | 0.275 | 0.253 | 0.221 |
| DNL after programming | 0.75 | 0.590 | 0.536 | 0.456 |

At every corner the worst sample is sample 2 and its worst code the same carry. There the
LSB array's error is 2.6 times the budget's σ, where the old sample 2 of the run with only
the array drawn had +0.148 LSB: the drawn blocks' dummies change the order in which the kit
draws mismatch, so each sample is another die (design notes). The worst DNL leaves 21 % of
the limit at slow_cold, against the 20 % asked.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code
models, Icarus Verilog 13, Yosys with `read_slang`, OpenSTA (`sta`), OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) for the decoder's flow,
KLayout, and `signoff`, the project's sign-off command. The drawing scripts need KLayout's
Python module (the `klayout` package). Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands on the pending list (signoff/pending).

Set up, build and run the sign-off of the whole converter:

    pip install -e '.[test,plot]' && make all && signoff run signoff/tarseq.toml

and of each drawn block alone (msb_sources, msb_switches, lsb_array, bias, load):

    signoff run signoff/msb_switches.toml

Run the tests:

    make test

`.ci/run` does both from a clean clone and then signs off every configuration in signoff/.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a leaf cell, and tarseq_core.spice, the generated wiring |
| layout/ | One drawing script a drawn block, and the scripts that plot them |
| rtl/ | The decoder and its d_cosim wrapper |
| model/ | The real-number model of the converter in SystemVerilog |
| flow/ | The decoder's configuration and script for the kit's OpenROAD flow |
| benches/ | ngspice decks, the Icarus testbenches of the decoder and the model, the OpenSTA power script, the flow bench |
| tarseq/ | AFPS search, error budget, measurements, the command benches, the model's block runs, the gate drives of the dynamics bench and the datasheet generator |
| tests/ | pytest cases, test inputs in tests/cases, and planted faults in tests/faults |
| signoff/ | The converter's configuration, one for each drawn block, the copies of the locked limits, and the pending list |
| crossings/ | The corner crossings, run outside CI by `make crossings` |
| doc/ | Datasheet, design review, design notes, the crossings' figures and the plots |

## Tools

| Command | Purpose |
|---|---|
| `tarseq-afps CURRENTS --order F --ranks F --bits F` | AFPS order, rank image and serial bit stream from 63 measured unit currents |
| `tarseq-budget` | Pelgrom error budget of the unit at slow_cold, with the LSB array, the AVSS drop, the expected worst carry DNL and the area that intrinsic accuracy would need |
| `make layout` | Draws the five blocks into build/gds (part of `make all`) |
| `make layout-plots` | Writes the blocks' plots in doc/ from build/gds |
| `make crossings` | Runs the shortest bench of each block at the six corner crossings |
| `make model` | Builds the model's two Icarus testbenches and the decoder-state testbench of the linearity bench (part of `make all`) |
| `make model-run MODEL_RUN=F` | Runs the model on its own through the spectrum testbench, from the parameters, table and tone codes of one spectrum run folder F, and prints its SFDR |
| `make model-check` | Runs the model's block runs at tt without mismatch and holds the model's full scale to its limits, and its output resistance at AVDD 3.0 V |
| `make model-agreement-check` | Runs the model agreement bench on the schematics at tt, sample 1, at the 64 MSB codes and code 1023, and holds it to the project's 0.01 LSB |
| `make dynamics-check` | Runs a 20-code tone of one cycle on the schematics at tt, sample 1, on transistors and on the model, and holds both residual rows |
| `make decoder-flow` | Places and routes the decoder with the kit's OpenROAD flow into build/flow |
| `make datasheet SIGNOFF_RUN=F` | Writes the datasheet's plots and characteristics table from a sign-off run folder F |
| `tarseq-measure LEVELS` | INL and DNL of a transfer in its own differential LSB |

The serial frame is 400 bits or 50 bytes, laid out in rtl/tarseq_frame.svh, which the
decoder, its testbenches, the model's table load and tarseq-afps all read. It holds a CRC-16,
six pad bits that must be zero, and the 63 ranks of six bits each, and it is sent in that
order, the ranks from unit 62 down to unit 0, each field MSB first, while SLOAD is low. The
CRC is CRC-16/XMODEM (x^16 + x^12 + x^5 + 1, from zero) of the 48 bytes after it. The decoder
loads a frame only when exactly 400 bits were shifted since SLOAD last fell, the CRC matches,
the pad bits are zero and the ranks are a permutation of 1..63. Otherwise the table in use
stays and TABLE_OK is low. The CRC has a Hamming distance of 4 over the frame, so every error
of up to three bits is caught, and so is every burst of up to 16 bits in send order and every
exchange of two ranks (tests/test_afps.py checks all three exhaustively). After SLOAD rises the host keeps it high
for 13 CLK cycles before it reads TABLE_OK, and after SLOAD falls it waits four CLK cycles
before the next SCLK edge. SLOAD raised with no bit shifted reads the table in use back: four
CLK cycles later SDO shows the first bit of its frame, and each rising SCLK edge the next.

## CPU time

Each ngspice run uses one thread. CI time is kept as a ratio on one machine, because
machines here differ by up to two times in speed. Every clean-clone `.ci/run` below ran on
this 8-core machine with an empty HOME and nothing else loading the machine, and was timed
with `/usr/bin/time` (user and system time of every process, builds and tests included).
With the steering core drawn, the plan holds the whole run within 0.70 of the CPU time of
2996017, the commit of the review repairs, and within 30 minutes on 8 cores. The measured
commit, c5d3632, ran just before a run of 2996017 on 22 December.

| Run (start, UTC) | Wall | CPU | signoff/tarseq.toml | signoff/msb_sources.toml | The four new block configurations |
|---|---|---|---|---|---|
| c5d3632 (00:35) | 24.6 min | 105.4 CPU-min | 23.0 min, 99.7 CPU-min | 0.5 min, 2.3 CPU-min | 0.7 min, 2.8 CPU-min |
| 2996017 (01:02) | 34.6 min | 196.4 CPU-min | 33.8 min, 193.2 CPU-min | 0.5 min, 2.8 CPU-min | |
| Ratio | 0.710 | 0.537 | | | |

The CPU ratio holds its line of 0.70 with room, and the wall time its 30 minutes. The wall
ratio, 0.710, is above the 0.70 that the budget part kept for itself, which no line of this
part holds. On a 2-core machine of this
speed 105.4 CPU-minutes are about 53 minutes on each core, inside CI's 120 minutes. The
machine's speed moves between runs: 2996017 took 42.1 and 50.7 minutes in two runs the day
before. An earlier commit of this part, 0d1edb3 (the switch block before its AVSS plates,
and two faults not yet brought to the drawn blocks), took 26.8 minutes and 114.1 CPU-minutes
at 23:15.

The command benches print their own simulation CPU time (simulation_cpu_s, ngspice and
Icarus), summed here over each bench's runs:

| Bench | Runs | 2996017 (01:02) | c5d3632 | 41f83a2 (only the array drawn, 21 December) |
|---|---|---|---|---|
| linearity | 30 | 69.2 CPU-min | 20.4 CPU-min | 18.0 CPU-min |
| function | 3 | 55.8 CPU-min | 24.1 CPU-min | 27.1 CPU-min |
| model_agreement | 9 | 18.0 CPU-min | 10.0 CPU-min | 9.5 CPU-min |
| spectrum | 9 | 10.5 CPU-min | 11.4 CPU-min | 10.8 CPU-min |
| dynamics | 1 | 9.3 CPU-min | 12.1 CPU-min | 10.3 CPU-min |
| the rest of signoff/tarseq.toml, by difference | | 30.4 CPU-min | 21.7 CPU-min | 21.8 CPU-min |

The linearity and dynamics benches take a little more CPU time with the core drawn. The
function bench takes less. Its copy of the netlist without idle devices now drops 108
dummies, against 72 with only the array drawn, and the runs were not compared further. The
dynamics pilot's estimate of the tone is 62,115 Newton iterations, 5.9 % under its line of
66,000.

### The sign-off in half the CPU time

The budget part (41f83a2) ran between two runs of 2996017 on 21 December:

| Run (start, UTC) | Wall | CPU | signoff/tarseq.toml | signoff/msb_sources.toml |
|---|---|---|---|---|
| 2996017 (17:27) | 50.7 min | 264.0 CPU-min | 49.5 min, 260.3 CPU-min | 0.6 min, 3.1 CPU-min |
| 41f83a2 (18:29) | 22.8 min | 101.4 CPU-min | 21.5 min, 97.5 CPU-min | 0.6 min, 3.2 CPU-min |
| 2996017 (18:52) | 42.1 min | 230.6 CPU-min | 41.0 min, 226.7 CPU-min | 0.6 min, 3.3 CPU-min |
| Ratio, 41f83a2 to the run of 2996017 after it | 0.542 | 0.440 | | |
| Ratio, 41f83a2 to the run of 2996017 before it | 0.450 | 0.384 | | |

Every ratio held its line, 0.70 of the wall time and 0.50 of the CPU time. An earlier run
of 2996017 the same day took 42.0 minutes and 220.0 CPU-minutes (ratios 0.543 and 0.461), and
the dynamics bench's tone, the same deck in every run, took from 442 to 649 s.

Per bench, against the run of 2996017 at 18:52:

| Bench | Runs | 2996017 (18:52) | 41f83a2 | What changed |
|---|---|---|---|---|
| linearity | 30 | 73.8 CPU-min | 18.0 CPU-min | DC points held then released, the programmed sweep as DC points from the decoder's T and B, the natural order from the metered units |
| function | 3 | 64.4 CPU-min | 27.1 CPU-min | settling from a replay of measured gate waveforms, CLK stopped in the check window and after the first reset cycle, the code run at reltol 2e-3 |
| model_agreement | 9 | 21.1 CPU-min | 9.5 CPU-min | DC points held then released, unit currents from a metered operating point |
| spectrum | 9 | 13.5 CPU-min | 10.8 CPU-min | the same block deck |
| dynamics | 1 | 11.9 CPU-min | 10.3 CPU-min | none in its runs (the same iteration counts) |
| the rest of signoff/tarseq.toml (full_scale, output_resistance, stress, decoder bench, decoder flow, extraction, nine faults), by difference | | 42.0 CPU-min | 21.8 CPU-min | shorter own-command checks and stress run, a faster decoder bench, the flow on one thread |

In the run of 41f83a2 the decoder flow took 7.1 minutes of wall time and the stress bench
1.4 to 1.5 minutes a corner, each run alone on a core. The faults took 151 s of wall time,
against 399 s.

signoff starts the benches in the order of the rows that need them, the locked rows first,
so the dynamics bench starts once every other run has started. The critical path of the run
of 41f83a2 was:

| Step | From | To |
|---|---|---|
| Install, builds, tests and signoff/msb_sources.toml | 0 min | 1.4 min |
| signoff/tarseq.toml up to the start of the dynamics bench | 1.4 min | 10.0 min |
| The dynamics bench, alone for about its last 4 minutes | 10.0 min | 20.3 min |
| The nine faults | 20.3 min | 22.8 min |

In the run of 2996017 at 18:52 the dynamics bench started 22.3 minutes into the
configuration and took 12.0 minutes, and the faults took 6.7 minutes after it.

The function bench's code run takes most of its time, because the clock tree and all 67
retimers switch on every edge. It sets ngspice's trtol back to 7 (`set xtrtol=7`, since
XSPICE devices force it to 1), which in a comparison at tt on commit 5394174 (design notes,
"The code run takes trtol 7") moved the power by 0.022 mW, 1.4 % of its margin to the 12 mW
limit, and no other figure. Its reltol of 2e-3 moved the power at tt by 0.014 mW more
(design notes, "The code run at reltol 2e-3").
