# Quadrature all-pass filter

## Design

The `qaf` cell splits the differential RF input into the I and Q drives of the two VGAs. It is the RLC quadrature all-pass network of "MMIC design of beamformers for 5G/6G active matrix antennas" (section 4.1, equations 17 to 20). Each output meets one input through a single reactance and the other input through a resistor in series with the opposite reactance.

| output | to inp | to inn |
|---|---|---|
| ip | C (XC1) | L (XL1) in series with R_I (XR1) |
| in | L (XL2) in series with R_I (XR2) | C (XC2) |
| qp | L (XL3) | R_Q (XR3) in series with C (XC3) |
| qn | R_Q (XR4) in series with C (XC4) | L (XL4) |

Unloaded and with R_I = R_Q = R, the I and Q outputs have equal magnitude, Q lags I, and the phase difference is 2·atan((ωL + 1/(ωC))/R). Each output drives the bases of three vga_unit cells, whose admittance breaks both properties, so the sizing solves R_I, R_Q, L and C with that load. The four spirals are one inductor2 geometry, the four capacitors one cap_cmim size, and R_I and R_Q are rppd. The spirals and their lumped model are described in "Spiral model".

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential RF input; the VGA base bias reaches the outputs through the spirals |
| ip, in | out | I drive, to the inputs of the I VGA |
| qp, qn | out | Q drive, to the inputs of the Q VGA |
| vss | supply | substrate, the third terminal of each spiral and rppd |

The cell holds no npn13G2, so it has no Vce of its own to judge. Its stability is judged with its load, as the Stability section describes.

## Sizing

`python3 -m altbeam size designs/k24.toml`, which `make` runs, sizes the QAF after the unit cell from the `[qaf]` section of the design file. Every figure in this section comes from that run and is recorded in `build/k24/sizes.json` under `qaf`. The code labels these steps by their names.

1. Device data. ngspice gives the rppd value against width at the QAF's resistor length and the cap_cmim capacitance at two sides, at typical, slow_hot and fast_cold. The vga_unit input admittance in differential drive at each corner comes from the unit cell's AC run of that corner, with the PTAT current of the corner (`unit.ac`, `unit.ac_slow_hot` and `unit.ac_fast_cold` in `sizes.json`).
2. Load. Each output carries `qaf.units_per_output` bases. To each base the design file adds what the extracted vga_unit adds at typical (`qaf.base_wiring_ff` and `qaf.base_wiring_us`), and the cell's own wiring capacitance comes from the `[qaf.wiring]` table of the design file.
3. Solve. A nodal analysis with numpy drives inp and inn with ±0.5 V. The I/Q ratio does not depend on the source impedance, because the network is symmetric. The spirals enter through the admittance of their lumped model. For a given C and spiral diameter, scipy's least_squares finds R_I and R_Q so that the amplitudes balance at typical and the quadrature errors of slow_hot and fast_cold are equal and opposite. The corners scale every rppd and cap_cmim by the ratio that ngspice gave, and take the load of their own corner. The starting R is the sympy closed form of the bare network at 90 degrees, R = ωL + 1/(ωC).
4. Spiral. At each C, a scan of `qaf.spiral.diameter_scan` diameters from the least that the PCell draws up to `qaf.spiral.diameter_most_um`, and then a bounded search of at most `qaf.spiral.diameter_steps` steps between the neighbours of the best of them, choose the diameter with the least worse-corner quadrature error. The spiral's width, space and turns are `qaf.spiral.width_um`, `qaf.spiral.space_um` and `qaf.spiral.turns`. R_I and R_Q may not fall below `qaf.resistance_least_ohm`, and the largest quadrature error at typical at `qaf.band_low_ghz`, f0 and `qaf.band_high_ghz` may not pass `qaf.band_quadrature_deg`.
5. Capacitance. C takes `qaf.capacitance_steps` evenly spaced values from `qaf.capacitance_least_ff` to `qaf.capacitance_most_ff`, both included. The choice is the point of least error vector |I/(jQ) − 1| at the worse extreme corner, which weighs the amplitude and the quadrature error together.
6. Drawn values. The capacitor side, the resistor widths (10 nm grid, interpolated in conductance) and the spiral diameter (10 nm grid) are set, and the balance is computed again with the drawn values. That is the prediction that the bench prints.

The scan of k24, recorded under `qaf.scan`, gives these points.

| C scanned (fF) | spiral d (um) | R_I (ohm) | R_Q (ohm) | worse-corner quadrature (deg) | error vector (deg) | band (deg) |
|---|---|---|---|---|---|---|
| 150 | 100.83 | 25.0 | 208.0 | 2.57 | 5.72 | 3.88 |
| 200 | 92.72 | 25.0 | 140.1 | 2.96 | 5.13 | 2.24 |
| 250 | 84.77 | 25.1 | 106.5 | 3.32 | 4.84 | 1.34 |
| 300 | 77.10 | 25.0 | 85.2 | 3.65 | 4.72 | 0.80 |
| 350 | 67.48 | 25.0 | 68.4 | 4.10 | 4.79 | 0.61 |
| 400 to 600 | 57.90 to 56.77 | 24.4 to 22.0 | 55.2 to 42.2 | 4.51 to 4.01 | 4.94 to 4.24 | 0.54 to 1.67 |

From 400 fF up, R_I falls below `qaf.resistance_least_ohm`, so those points are not drawable. The chosen point is 300 fF.

| element | value | drawn as |
|---|---|---|
| C (XC1 to XC4) | 300.0 fF | cap_cmim 14.09 × 14.09 um |
| L (XL1 to XL4) | 191.0 pH, Q 7.41 at 24 GHz | inductor2, w 5 um, s 2.1 um, d 77.1 um, one turn |
| R_I (XR1, XR2) | 25.0 ohm | rppd 8.0 × 0.5 um |
| R_Q (XR3, XR4) | 85.2 ohm | rppd 2.34 × 0.5 um |

Each output is loaded at typical by 1.359 mS and 46.1 fF. rppd at this length moves by +5.4% at slow_hot and −4.8% at fast_cold, and cap_cmim by ±9.9%.

## Layout

`altbeam/layout/qaf.py` draws the cell with the kit's PCells. The four spirals stand in a 2 × 2 grid with the input pair rising from the centre of the bottom edge. The I half (XL1, XL2, XC1, XC2, XR1, XR2) is on the left, with ip and in at the left edge, and the Q half is on the right, with qp and qn at the right edge. The spirals, capacitors, rows, straps and fine-tune rooms of the two halves are mirror images. The resistor sites differ, because R_I sits in the spiral branch and R_Q in the capacitor branch. The inn trace crosses under inp once on a TopMetal1 bridge. A closed ptap1 ring on vss surrounds the cell.

Beside each capacitor, on the side away from the spiral leads, a box as wide as the capacitor's outline is kept empty for the fine-tune capacitors that come with the trim. Both plates can be reached there, the bottom plate on Metal5 and the top plate on TopMetal1. The script fails if anything is drawn in such a box, or if any shape other than a spiral's own leads enters a spiral's IND keep-out.

The drawn GDS measures 315.5 × 349.4 um. `signoff run signoff/phase_shifter.toml` reports qaf.area_um2 = 110,220 and passes drc, lvs (12 devices and 7 ports, through the kit's KLayout deck) and pex.

## Extraction

Magic cannot extract a cell with an inductor2, so `make extracted` runs `python3 -m altbeam.extraction qaf`, which writes `build/k24/extracted/qaf.spice`, and signoff takes that netlist through the cell's `extracted` key. The generator removes the spirals from a copy of the GDS and extracts the rest with Magic. It reads each spiral's geometry from the kit's KLayout LVS deck and asks Magic for the node under each spiral pin, and then adds one inductor2 line per spiral. The "Spiral extraction" document describes the generator for inductor2 and inductor3 and the geometries that the deck reads right. Magic gives each rppd body a node that only capacitors reach, and the generator moves half of each such capacitor to either end of the resistor. The extracted cell holds 184.1 fF of wiring, as `make extracted` and signoff's pex report.

While an input is missing (a plain cell name, Magic or KLayout on the path, the GDS, the schematic, or the substrate net among the schematic's ports), the command fails and keeps its previous output. Once a tool runs it removes that output, so that a failed run leaves no netlist of an older layout behind.

The QAF is solved on the wiring of its own drawing. `python3 -m altbeam.wiring build/k24/extracted/qaf.spice --cell qaf` prints the `[qaf.wiring]` table of the design file, with each inner node named after the template by the devices that meet there. It fails unless the extraction holds every device of the cell's template and no other. On the extraction that `make` wrote from the committed design file, it gives every entry of the committed table within 0.01 fF. A test fails when the committed table and the current extraction differ by more than 5% and 0.05 fF in any entry. Another test holds `qaf.base_wiring_ff` and `qaf.base_wiring_us` to an AC run of signoff's extracted vga_unit within 10%. The runs that led to this solve are listed in the "Design review table", section "Quadrature all-pass filter", row Q1.

Route inductance is not extracted, and the spiral leads drawn by the PCell are the only wire inductance in the model.

## Bench

`qaf_tb_ac` (xschem testbench and control script) drives the extracted qaf from ideal sources at the base bias, which a replica npn13G2 sets, and loads each output with three biased vga_unit instances in the positive state. The selects come through the driver resistance and the tail gate from the servo of the unit bench. It prints the I/Q amplitude ratio and the quadrature error at f0, and the post script `python3 -m altbeam.checks.prediction --cell qaf --sizes build/k24/sizes.json` prints the sizing's prediction for the same corner and the differences.

| corner | ratio (dB) | predicted (dB) | quadrature error (deg) | predicted (deg) |
|---|---|---|---|---|
| typical | −0.035 | 0.002 | −0.39 | −0.30 |
| slow_hot | −0.386 | −0.356 | −3.49 | −3.66 |
| fast_cold | 0.391 | 0.427 | 3.32 | 3.64 |

These figures come from `signoff run signoff/phase_shifter.toml` on the extracted netlists of qaf and vga_unit. `python3 -m altbeam bench qaf_tb_ac --corner typical`, the last command of `make`, runs the same deck on the same netlists in plain ngspice and prints the typical row with the same post script. Two own rows hold the extracted QAF to its prediction at every corner, `qaf_quadrature_prediction` within 1 degree and `qaf_ratio_prediction` within 0.2 dB, so a QAF that is redrawn without being solved again on its new wiring fails them. The same run gives an input impedance of 12.4 ohm at typical and 3.5 dB from the input voltage to each output pair.

The sizing also runs the rendered cell in ngspice with the ideal loads of the solve (`qaf_network_CORNER` in `build/k24/runs`). Those runs agree with the prediction within 0.03 dB and 0.17 degrees. The tests hold them to 0.1 dB and 0.5 degrees.

## Stability

`qaf_tb_stability` carries the base-bias feeds at the QAF inputs, drives the inputs with AC currents from 1 to 300 GHz, first differentially and then both together, and prints the least real part of the admittance into them, with the unit branch inductance once and twice. It prints the common mode into the QAF pins alone beside it. The rows `qaf_input_stability`, `qaf_input_common_mode` and `qaf_input_common_mode_double` judge it and hold at every corner. In common mode the spirals tie every output to the inputs, so the negative common-mode conductance of the twelve bases shows through the QAF, and the feeds hold it ("Design review table", section "Unit cell repairs", row L6). "Base-bias feeds", section "Benches", describes the bench and gives its figures on both netlists.

## Limits

Route inductance is the largest open risk. A scratch study outside the repository measured every route of the drawn cell from the GDS, took Grover's bar formula without mutual inductance, and put the results in series with the devices of the nodal model. The private routes of the twelve devices, 1 to 13 pH each, move the balance by at most 0.37 dB and 0.44 degrees, because the I and Q halves nearly cancel. The input rows that feed each half from the point where inp and inn split hold 57 to 66 pH each. With them the ratio moves by about −2.6 dB and the quadrature by −4.1 to −4.9 degrees at the three corners. Their mutual inductance, which the study then estimated at about 33 pH between the two rows of a half, roughly halves the ratio shift. At typical, 10 pH more in the inp feed of the I half moves the quadrature by −4.1 degrees. No extraction or bench here sees any of it, so the drawn QAF is not yet fit for silicon. The fix is a floorplan that splits the inputs at the devices, or a solve that takes the feed inductance, and it stands on the pending list as `unbuilt:check:qaf_route_inductance`.

The spiral model has no process corners, and its Q rests on the one-face skin expression.

The corner error of about 3.5 degrees is what the res and cap corners leave once the QAF is centred between them. The trim's fine-tune capacitors act on C alone.

The QAF's inputs are driven by ideal sources in `qaf_tb_ac`. The input match and the AC coupling are not built yet.
