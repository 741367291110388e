# VGAs and decoder

## Design

Each VGA is the `vga` cell, three `vga_unit` cells in parallel on the same inputs and outputs. The I VGA takes ip and in of the QAF, the Q VGA takes qp and qn, and both drive the one differential output, where their currents sum. Each unit steers its pair's current to the outputs with positive or negative sign or dumps it to VCC, as "vga_unit" describes, so a VGA takes the weights −3 to 3. The cell brings out the three selects and the tail bias of each unit, so that the decoder drives the units one by one and the trim can later add its legs per unit. The cell has no device of its own.

The decoder turns the 4-bit code into the 18 selects of both VGAs at VDD logic levels. Bench-only level translation and the driver resistance of the stability bench stand in for the select drivers and rails until the bias block brings them.

Neither cell is drawn yet. The states bench therefore includes their schematic netlists itself and takes the QAF and the units as extracted, which is what `signoff run` judges.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | input | differential drive from the QAF, to the bases of all three units |
| outp, outn | output | differential output current, summed with the other VGA's at the tank |
| vcc | supply | the dump collectors |
| sel_pos1, sel_neg1, sel_dump1 | input | selects of unit 1, one of them on the select-on rail and two on the off rail |
| sel_pos2, sel_neg2, sel_dump2 | input | selects of unit 2 |
| sel_pos3, sel_neg3, sel_dump3 | input | selects of unit 3 |
| tail_bias1, tail_bias2, tail_bias3 | input | tail gate bias of each unit |
| vss | supply | ground and substrate |

## Weight set

`vga.weights` gives the signed weights of both VGAs for each code. Codes 0 to 3 take the I and Q parts 3/0, 3/1, 2/2 and 1/3, and each further quadrant turns them by 90 degrees. Q lags I in the QAF, so the Q VGA takes the negative of the quadrature part (`vga.Q_SIGN` is −1), which makes the phase rise by 22.5 degrees per code. Each VGA steers its weight in thermometer code: units 1 to |w| take the weight's sign and the others dump. Unit 1 is therefore the unit that alone carries weight 1. The truth table below lists every code.

With ideal units and an ideal QAF the weight set alone leaves 2.874 degrees of RMS phase error and 0.400 dB of RMS gain error over the 16 codes (`tests/test_metrics.py`). The errors are 0, −4.07, 0 and +4.07 degrees in every quadrant, from atan(1/3) against 22.5 degrees.

## Stability

`vga_tb_stability` holds the vga with its outputs at VCC, and with the replica base bias and the tail current of the unit's stability bench. Each unit's three selects and its tail gate come from ideal sources through the driver resistance `stability.driver_ohm`. The replica and the tail-gate servo stand apart from the vga. The control script takes their voltages from a first operating point and sets them on `Vbase` and `Vgate`, which feed the vga's inputs and tail gates, so that no later operating point iterates the two loops together with the three units. Driven by the loops directly, that operating point could fall through gmin and source stepping into a transient operating point that did not end. The servo holds the drain of its reference leg at the tail's Vds and draws the leg's current out of the gate node that the reference current feeds, so the gate settles where the leg carries the tail current. With stand-in units, `tests/test_stability.py` checks that the vga sees the loops' voltages and that a second run of the reference leg at that gate carries the tail current. The parameter `weight` sets the selects by the thermometer code, and the control script steps the seven weights from 3 to −3 at both branch scales and drives inp, inn, outp and outn one at a time from 1 to 300 GHz at 40 points a decade. `python3 -m altbeam.checks.stability --cell vga` judges it as the unit's bench is judged ("vga_unit", section "Stability"). The check puts the vga's schematic netlist after the extracted units, which signoff supplies, and inserts the branch inductances into the units. These figures come from the signoff run of `.ci/run` on a fresh clone of commit e426c6e, in uS. Magic numbers the pieces of each extracted net afresh in every build, so the input common mode moves from build to build. Over that build, the fresh-clone run of the next commit and one working build, it spread by up to 4.3 uS, at fast_cold. The least conductances did not move.

| corner | least conductance | with twice the branch inductance | input common mode | input common mode, twice the branch inductance |
|---|---|---|---|---|
| typical | 0.262 | 0.262 | −2216 | −2244 |
| slow_hot | 0.298 | 0.298 | −1990 | −2016 |
| fast_cold | 0.234 | 0.234 | −2301 | −2327 |

The least values lie at 1 GHz in output differential mode. The input common mode is three units' worth of the unit's figure, at 30 to 42 GHz. It has no row of its own, because the rows `unit_input_common_mode` and `qaf_input_common_mode` already stand pending for it ("Design review table", row L6).

## Decoder

`decoder` turns the 4-bit phase code into the 18 select lines of the I and Q VGAs at VDD logic levels. It is static CMOS of sg13_lv_nmos and sg13_lv_pmos transistors, drawn as three gates of its own, `decoder_inverter`, `decoder_nand` and `decoder_nor`, the last two with two inputs. No kit standard cell is used. Every nmos has the width `vga.decoder.nmos_width_um`, every pmos the width `vga.decoder.pmos_width_um`, and all of them the length `vga.decoder.length_um` of the design file. The cell holds 53 gates (9 inverters, 38 NAND and 6 NOR gates) with 194 transistors.

Four inverters make the complements of the code bits. Four NAND gates and four more inverters decode code[3:2] into four one-hot quadrant lines and their complements. code[1:0] is the step within the quadrant, from which two NAND gates and an inverter make the lines for a step other than 0 and for step 3, the latter with its complement.

Each sign of each VGA is one `decoder_sign` of eight NAND gates. It takes a leading quadrant, over whose four steps the weight's magnitude is 3, 3, 2 and 1, and the trailing quadrant before it, over whose steps the magnitude is 0, 1, 2 and 3. It turns unit u on while the magnitude is at least u, which is the thermometer code of `vga.unit_states`. The I positive sign leads in quadrant 0 and trails in quadrant 3, and the I negative sign leads in quadrant 2 and trails in quadrant 1.

The Q weight at code k is minus the I weight at code k − 4, modulo 16. The Q signs therefore take the I signs' quadrant lines moved up by one quadrant, with the positive and negative signs exchanged. The Q positive sign leads in quadrant 3 and trails in quadrant 2, and the Q negative sign leads in quadrant 1 and trails in quadrant 0.

A NOR gate of each unit's positive and negative selects drives its dump select, so exactly one select of each unit is high at every code. Every select line is a gate output. The positive and negative selects also drive the NOR gates.

### Ports

| port | direction | function |
|---|---|---|
| code0, code1, code2, code3 | input | phase code, code0 the least significant bit |
| i_sel_pos1, i_sel_neg1, i_sel_dump1 | output | selects of I unit 1, high in the positive, negative and dump state |
| i_sel_pos2, i_sel_neg2, i_sel_dump2 | output | selects of I unit 2 |
| i_sel_pos3, i_sel_neg3, i_sel_dump3 | output | selects of I unit 3 |
| q_sel_pos1, q_sel_neg1, q_sel_dump1 | output | selects of Q unit 1 |
| q_sel_pos2, q_sel_neg2, q_sel_dump2 | output | selects of Q unit 2 |
| q_sel_pos3, q_sel_neg3, q_sel_dump3 | output | selects of Q unit 3 |
| vdd | supply | logic supply of every gate and pmos bulk |
| vss | supply | ground and nmos bulk |

The subcircuit lists its ports in the order of the table, which is the order of `vga.select_lines()` after the code bits.

### Truth table

Each unit entry names the state whose select is high. The unit's other two selects are low. The weights are those of `vga.weights`, with the Q sign of `vga.Q_SIGN`.

| code | code[3:0] | I weight | Q weight | I unit 1 | I unit 2 | I unit 3 | Q unit 1 | Q unit 2 | Q unit 3 |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0000 | 3 | 0 | pos | pos | pos | dump | dump | dump |
| 1 | 0001 | 3 | −1 | pos | pos | pos | neg | dump | dump |
| 2 | 0010 | 2 | −2 | pos | pos | dump | neg | neg | dump |
| 3 | 0011 | 1 | −3 | pos | dump | dump | neg | neg | neg |
| 4 | 0100 | 0 | −3 | dump | dump | dump | neg | neg | neg |
| 5 | 0101 | −1 | −3 | neg | dump | dump | neg | neg | neg |
| 6 | 0110 | −2 | −2 | neg | neg | dump | neg | neg | dump |
| 7 | 0111 | −3 | −1 | neg | neg | neg | neg | dump | dump |
| 8 | 1000 | −3 | 0 | neg | neg | neg | dump | dump | dump |
| 9 | 1001 | −3 | 1 | neg | neg | neg | pos | dump | dump |
| 10 | 1010 | −2 | 2 | neg | neg | dump | pos | pos | dump |
| 11 | 1011 | −1 | 3 | neg | dump | dump | pos | pos | pos |
| 12 | 1100 | 0 | 3 | dump | dump | dump | pos | pos | pos |
| 13 | 1101 | 1 | 3 | pos | dump | dump | pos | pos | pos |
| 14 | 1110 | 2 | 2 | pos | pos | dump | pos | pos | dump |
| 15 | 1111 | 3 | 1 | pos | pos | pos | pos | dump | dump |

### Verification

`tests/test_decoder.py` renders the decoder from the sizes of `build/k24/sizes.json` and runs one ngspice deck per corner of the shifter's limits file, typical, slow_hot and fast_cold, with VDD at the corner's `vdd_logic`. The deck steps the code from 0 to 15 by alterparam and reset, with an operating point at each code. Every select line must read above 0.9 VDD where `vga.selects` gives 1 and below 0.1 VDD where it gives 0. A missing or unreadable reading fails with the code and the line. The planted fault `tests/faults/decoder_outputs_swapped.patch` exchanges the positive selects of I units 2 and 3, and the test requires the comparison to fail at typical on those units at codes 2 and 14, where the I weight is 2, and nowhere else.

The decoder draws only leakage from VDD. These are the largest supply currents over the 16 codes in the runs of `tests/test_decoder.py` on the k24 sizes.

| corner | largest supply current |
|---|---|
| typical | 3.14 nA |
| slow_hot | 2.60 nA |
| fast_cold | 5.34 nA |

### Stability and terminal voltage

`decoder_tb_stability` runs the decoder on the corner's `vdd_logic`, with each code bit fed from an ideal source through `stability.driver_ohm`. Each code bit and select line has an AC source between the pin and a feed node that a 1 uF capacitor holds at AC ground, so the operating point is the decoder's own. The select lines carry no other load until the select drivers exist. The codes 0, 3, 8 and 12 drive every code bit and every select line high at one code and low at another, and the bench drives the 22 pins one at a time from 1 to 300 GHz. The decoder has no cap_cmim, so there is one branch scale. `decoder_tb_logic` writes every node voltage at each of the 16 codes, and `python3 -m altbeam.checks.terminals` prints the largest voltage across two terminals of any sg13_lv device, against the 1.32 V that sg13_lv may see. signoff runs a bench only around a listed cell, and the decoder becomes one with its layout, so the two benches are not in its configuration yet. `tests/test_decoder_rows.py` makes the plain runs `python3 -m altbeam.checks.stability --cell decoder --corner CORNER` and `python3 -m altbeam bench decoder_tb_logic --corner CORNER` at the three corners and holds them to the rows, which stand on the pending list. These figures come from those runs.

| corner | vdd_logic | least conductance | largest terminal voltage |
|---|---|---|---|
| typical | 1.2 V | 0.113 uS | 1.19999998 V |
| slow_hot | 1.08 V | 0.146 uS | 1.08 V |
| fast_cold | 1.32 V | 0.087 uS | 1.31999997 V |

Every gate swings rail to rail, so the terminal figure is the logic supply. At fast_cold it meets the limit of the row `decoder_terminal_voltage` with 30 nV to spare. The row judges DC levels only, so an overshoot of VDD or of a code input at fast_cold would pass it.

## States bench

`vga_tb_states` holds one instance of the extracted QAF, the two VGAs of extracted units and the decoder. A 100 ohm differential source, two ideal sources of 0.5 V each behind `port_ohm`/2, drives the QAF inputs at the replica base bias, which the QAF carries to the bases. The outputs go to an ideal bench load, one inductor and one resistor per side from VCC, which stands in for the tank until the tank and combiner exist. The decoder's outputs reach the selects through bench-only level translation to the rails of `sizes.json`, the on rail `supply.vcc_v` − `supply.select_on_v` below VCC and the off rail at `supply.select_off_v`, and through the driver resistance `stability.driver_ohm`. All six tails take the PTAT current of the corner through the bench's reference leg and its servo. The reference reads an rppd of the bias block's sizing at 1.0 V, as the sizing's rppd runs do, and scales the design current by T/300.15 K and by that rppd's typical value over its present one, which is the PTAT factor that `sizes.json` records under `bias.ptat_factor`. The unit and QAF benches still scale by the temperature alone. The servo has a right-half-plane pole and runs away in a transient ("vga_unit", section "Benches"), so this bench runs only operating points and AC points.

The bench first measures the capacitance of the output node. A probe current drives the outputs differentially with the source off and the load open, at code 0. The inductor of each side is then set to resonate at f0 with that capacitance, and the resistor is 200 ohm per side. The schematic figure of `sizes.json`, 38.5 fF per side, would put the peak near 17 GHz, because the extracted units carry about twice that. The bench then steps the code from 0 to 15 by alterparam and reset, with an operating point and one AC point at f0 each, and prints the complex gain 2·(Vout+ − Vout−)/Vs, the input impedance at the QAF inputs, the VCC and VDD currents and power, and the largest and least Vce of the 48 npn13G2 of each code. The post script `python3 -m altbeam.checks.states` computes the figures with `altbeam.checks.metrics`, the one place where their definitions live, and prints the sizing's prediction beside them. The bench printed the values below in the signoff run of the section "Results".

| corner | node capacitance per side | node conductance per side | load inductance per side |
|---|---|---|---|
| typical | 87.1 fF | 553 uS | 505 pH |
| slow_hot | 90.6 fF | 679 uS | 485 pH |
| fast_cold | 83.7 fF | 454 uS | 525 pH |

## Results

These figures come from `signoff run signoff/phase_shifter.toml --only spec -v` on the extracted QAF and units of k24. The plain runs of `python3 -m altbeam bench vga_tb_states --corner CORNER` give the same values. The QAF's input rows carry about 60 pH each that no extraction sees ("Design review table", row Q3), and these figures leave them out. The section "Input row inductance" gives the same bench with them.

| figure | typical | slow_hot | fast_cold | row | least margin |
|---|---|---|---|---|---|
| RMS phase error (deg) | 2.89 | 3.62 | 3.77 | `vga_phase_rms`, at most 8 | 4.23 deg |
| RMS gain error (dB) | 0.403 | 0.466 | 0.457 | `vga_gain_rms`, at most 1.0 | 0.534 dB |
| input impedance variation (%) | 0.047 | 0.061 | 0.034 | `vga_zin_variation`, at most 10 | 9.94 |
| distinct rising steps | 16 | 16 | 16 | `vga_phase_states`, at least 16 | 0 |
| prediction, worst ratio | 1.006 | 1.044 | 1.025 | `vga_prediction`, at most 2 | 0.96 |
| largest Vce (V) | 1.148 | 1.119 | 1.187 | `vga_vce_largest`, at most 1.3 | 0.113 V |
| least Vce (V) | 1.050 | 0.950 | 1.140 | `vga_vce_least`, at least 0.6 | 0.350 V |
| quadrature error (deg) | 0.29 | 3.57 | −3.52 | | |
| I/Q ratio (dB) | −0.04 | −0.37 | 0.36 | | |
| mean gain into the bench load (dB) | 5.83 | 4.15 | 7.61 | | |
| largest power of the VGAs (mW) | 16.2 | 16.6 | 14.7 | | |

The rows are the block's own, on the ideal bench load. The specification's rows wait for the whole shifter. The input impedance of the QAF is about 12.3 ohm at every code, because every unit keeps its pair's current in every state. The power counts the six units and the decoder, not the bench's reference leg.

## Prediction

The sizing predicts the figures of each corner from its own records. The QAF's predicted I/Q ratio and quadrature error give the Q VGA's input over the I VGA's, and the weight set gives each code's output (`vga.predict`). The unit's transconductance, the QAF's loss and the load scale every code alike, so they drop out of every RMS figure and the mean gain is not predicted. The bench's quadrature error is the QAF's with its sign turned, because the Q VGA takes the negative weight.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| RMS phase error, bench and prediction (deg) | 2.89, 2.88 | 3.62, 3.78 | 3.77, 3.77 |
| RMS gain error, bench and prediction (dB) | 0.403, 0.400 | 0.466, 0.460 | 0.457, 0.468 |
| quadrature error, bench and prediction (deg) | 0.29, 0.30 | 3.57, 3.66 | −3.52, −3.64 |
| I/Q ratio, bench and prediction (dB) | −0.04, 0.00 | −0.37, −0.36 | 0.36, 0.43 |

The RMS figures agree within 5%. The row `vga_prediction` fails where either of them is off by more than a factor of 2.

## Faults

Two planted faults, patches in `tests/faults/` that `tests/test_vga_faults.py` applies to a copy of the project and its build, run through the states bench at the three corners, and the figures below come from those runs. Both become faults on the specification's phase_rms row once the whole shifter exists.

| fault | what it changes | RMS phase error, typical, slow_hot, fast_cold (deg) | caught by vga_phase_rms |
|---|---|---|---|
| `qaf_cap_halved` | every QAF capacitor drawn at half its area | 15.80, 13.37, 18.61 | at every corner |
| `q_weight1_unit_doubled` | tail leg and six cascodes of unit 1 of the Q VGA doubled in its extracted netlist, not its input pair | 4.33, 5.14, 4.57 | at no corner |

The weight-1 fault is a listed miss. The design review expected 9.0 degrees, the figure of a unit that weighs twice as much. Twice the tail current raises the degenerated pair's transconductance by only about 1.4 times, and the weight set with unit 1 of the Q VGA at 1.4 (`vga.vectors(q_scales=(1.4, 1, 1))`) gives 4.2 degrees and −1.09 dB of I/Q ratio, close to the bench's 4.33 degrees and −1.14 dB at typical. Its gain error of 0.51 dB stays under its row as well.

## Input row inductance

The rows that feed each half of the QAF from the point where inp and inn split carry inductance that no extraction sees ("Design review table", row Q3). `make input-rows` runs the states bench at typical on a copy of the extracted QAF with an ideal inductor of `ROW_PH` (60 pH unless given) in series in each of the four input rows, and again with 0 pH. The copy assigns each device on inp and inn to the half whose outputs it reaches, and leaves Magic's wiring capacitors on the input nets. Mutual inductance between the rows is not modelled, and only typical was run.

| figure (make input-rows, commit 24c8c11) | 0 pH | 60 pH |
|---|---|---|
| RMS phase error (deg) | 2.886 | 6.783 |
| RMS gain error (dB) | 0.403 | 1.006 |
| quadrature error (deg) | 0.289 | 5.763 |
| I/Q ratio (dB) | −0.043 | −2.356 |

With 60 pH per row the RMS gain error goes past the 1.0 dB of the row `vga_gain_rms`, and the phase error keeps 1.2 degrees to its row. The 0 pH copy reproduces the plain states run in every printed digit. The quadrature error here is that of the states bench, whose sign is opposite to that of the QAF bench, so its +5.5 degrees is −5.5 degrees in the QAF bench's terms. The I/Q ratio has the same sign in both. The route inductance estimate from the drawing stays on the pending list as `unbuilt:check:qaf_route_inductance`.

## One instance against 16 copies

The states bench steps the code on one instance, because the kit draws mismatch per instance ("Design review table", row R11). `make copies` shows at typical, without mismatch, that stepping gives what 16 separate copies give. It runs the stepped bench and then `python3 -m altbeam.checks.copies`, which wraps the netlisted bench's circuit in a subcircuit with the code as its parameter and places 16 instances. The check fixes the load inductance at the stepped run's figure and runs one operating point and one AC point at f0 with the same models and cells. It compares each state's phase from code 0 and its gain in dB, and fails beyond 0.01 degree or 0.01 dB.

| figure (make copies, commit 24c8c11) | value |
|---|---|
| load inductance | 505.01 pH |
| worst phase difference | 0 degrees |
| worst gain difference | 0 dB |

Both logs print six significant digits, so the comparison resolves about 0.0002 degree and 0.00002 dB. Every reading agrees to the last printed digit, apart from the VDD current of code 15 (2.97627E-06 against 2.97628E-06 mA). The 16 copies took 814 s of ngspice time.

