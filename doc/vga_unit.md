# vga_unit

## Design

`vga_unit` is the differential steering cell of which each VGA holds three. Two npn13G2 devices form the input pair. Their common emitter node sits on an sg13_lv NMOS tail leg, and each collector feeds three cascode npn13G2 devices. The positive pair carries the input pair's current to the outputs with positive sign, the negative pair crosses it over, and the dump pair sends it to VCC. Exactly one select line is high. The input pair always carries the same current, so the input admittance does not depend on the state, and each output always carries two cascode collectors, one on and one off, so the output capacitance does not either. Each select node has its own cap_cmim to VSS, which makes the cascode base an RF ground at 24 GHz.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | input | bases of the input pair, biased from the QAF nodes |
| outp, outn | output | cascode collectors, to the shared tank |
| vcc | supply | collectors of the dump pair |
| sel_pos | input | bases of the positive cascode pair |
| sel_neg | input | bases of the negative cascode pair |
| sel_dump | input | bases of the dump cascode pair |
| tail_bias | input | gate of the tail leg, from the bias mirror |
| vss | supply | tail source, substrate and bypass capacitors |

The select lines switch between 2.0 V (on) and 1.0 V (off). The positive state sends the current of the inp device to outp.

## Sizing

`python3 -m altbeam size designs/k24.toml` runs the sizing blocks in order and writes each block's section of `build/k24/sizes.json`. The bias block comes first. It runs an rppd at the three corners and records the value and the PTAT factor of each corner in the `bias` section, which the unit cell and the later blocks read. The unit cell then takes these steps, each from an ngspice run that the `runs` list of `sizes.json` records, and writes the `unit` section.

1. The collector current per input device is gm·VT at 27 C, from the design's transconductance.
2. The PTAT bias scales that current with absolute temperature over the rppd value, by the factor of each corner from the bias block.
3. A sweep of fT against collector current for one finger at typical finds the peak-fT current. One emitter finger is used unless the largest corner current passes half of it.
4. fT at slow_hot, at the scaled current, must exceed 8·f0.
5. The tail leg takes the fewest fingers whose saturation voltage at slow_hot, at the scaled tail current, stays at or below 0.25 V. The base bias holds the tail Vds at 0.30 V at every corner, because it sits one replica diode drop above that voltage.
6. Each bypass capacitor is the square cap_cmim whose reactance at f0 is 15 ohm, from a two-point fit of the kit's area and edge capacitance.
7. One AC run of the rendered cell in the positive state records the transconductance, the input capacitance of each base and the output capacitance per collector at f0.

Every figure below that comes from a simulation rests on the model cards of ihp-sg13g2 as installed here, whose newest changelog entry is "Unreleased" of 2024-10-14. The `kit` section of `sizes.json` records that entry and the tool versions that the kit lists as tested.

## Results

### Sizes

These are the sizes that `python3 -m altbeam size designs/k24.toml` wrote for the design k24.

| quantity | value |
|---|---|
| collector current per input device, typical | 0.499 mA |
| PTAT factor at slow_hot and fast_cold | 1.077 and 0.867 |
| peak-fT collector current of one finger, typical | 2.0 mA |
| emitter fingers | 1 (0.07 × 0.90 um) |
| fT at slow_hot | 224 GHz |
| tail leg | 26 fingers of 2 um, L 0.3 um, saturation voltage 0.244 V at slow_hot |
| bypass capacitor | 17.2 × 17.2 um, 447 fF |
| transconductance at f0, typical | 10.8 mS, -18.9 degrees |
| input capacitance per base | 8.97 fF |
| output capacitance per collector | 2.69 fF |

The transconductance is 56% of Ic/VT. One npn13G2 finger carries 28.5 ohm of emitter resistance in the card of that ihp-sg13g2 snapshot, and the degenerated hand value, gm/(1 + gm·re), is 12.4 mS. More fingers at the same current would lower the current density and with it fT below 8·f0 at slow_hot.

### Bench

The testbench `xschem/tb/vga_unit_tb_states.sch` and its control script `vga_unit_tb_states.ctl` step the positive, negative and dump states by alterparam and reset, with an operating point and one AC point at f0 each. The base bias is a replica npn13G2 diode one drop above the designed tail voltage. The tail gate comes from a reference leg of the tail's size whose drain a servo holds at that voltage. Both reference currents rise in proportion to absolute temperature, which stands in for the PTAT bias block that is not built yet, so the rppd spread is not in these currents.

| figure | meaning |
|---|---|
| gm_pos_ms | magnitude of (i into outp − i into outn)/(v_inp − v_inn) in the positive state |
| gm_neg_ms | the same in the negative state |
| negative_ratio | −Re(Gm negative)/Re(Gm positive), 1 when the negative state inverts the sign |
| dump_rejection_db | \|Gm positive\| over \|Gm dump\|, read as 120 dB when the leakage is below a millionth |
| idc_ma | DC tail current |
| collector_ma | DC current into outp in the positive state |

Each output holds one off cascode from each side of the pair, so in the schematic the dump-state leakage cancels exactly. It shows only through layout asymmetry or mismatch.

### Figures

Schematic, from `python3 -m altbeam bench vga_unit_tb_states --corner typical --corner slow_hot --corner fast_cold`:

| corner | gm_pos_ms | negative_ratio | dump_rejection_db | idc_ma |
|---|---|---|---|---|
| typical | 10.79 | 1.000 | 120 | 0.995 |
| slow_hot | 9.84 | 1.000 | 120 | 1.187 |
| fast_cold | 11.91 | 1.000 | 120 | 0.773 |

Extracted with RC from the layout, from `signoff run signoff/phase_shifter.toml`. signoff's extraction gives the wires to an npn13G2 no resistance, as its pex note says, so these figures carry the wiring capacitance and the resistance of the other wires only.

| row | limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| unit_transconductance (mS) | ≥ 8 | 10.56 | 9.62 | 11.69 |
| unit_negative_state | 0.95 to 1.05 | 0.9997 | 0.9996 | 0.9998 |
| unit_dump_rejection (dB) | ≥ 30 | 68.0 | 67.3 | 68.8 |

## Layout

`altbeam/layout/vga_unit.py` draws the cell with the kit's SG13_dev PCells. It measures 56.5 × 52.9 um, and signoff counts 2985.6 um². A closed ptap1 ring on VSS surrounds the cell. The six cascodes sit in a row at the top in the order Q7 Q3 Q5 | Q6 Q4 Q8, mirrored about the vertical centre line, with the three select buses below them. The three bypass capacitors form the middle row, their bottom plates one Metal5 sheet on VSS, and each select port is labelled on its capacitor's TopMetal1 tab. The input pair sits below the capacitors, and the 26-finger tail leg below the pair, with a ptap1 row between them. The inputs leave the bottom edge on Metal2, the outputs the top edge on Metal4, and a Metal2 VCC bus runs across the top.

The outputs have to cross above the cascodes, so outp and outn use two tracks there, of equal length from each collector to its port. This crossing is the layout asymmetry that the extracted dump rejection shows. The collector nodes of the input pair run up past the capacitor row on Metal3 and carry about 5.3 fF each to VSS.
