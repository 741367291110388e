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
