# vga_unit

## Design

`vga_unit` is the differential steering cell of which each VGA holds three. Two npn13G2 devices form the input pair, each fed through an rppd base stopper. Their common emitter node sits on an sg13_lv NMOS tail leg, and each collector feeds three cascode npn13G2 devices. The positive pair carries the input pair's current to the outputs with positive sign, the negative pair crosses it over, and the dump pair sends it to VCC. Each signal cascode reaches its output through an rppd output stopper right at its collector. Exactly one select line is on. The input pair always carries the same current, so the input admittance does not depend on the state, and each output always carries two cascode collectors, one on and one off, so the output capacitance does not either.

Each select node has its own cap_cmim to VSS, which makes the cascode base an RF ground at 24 GHz, and an RC damper, an rppd in series with a small cap_cmim, which holds the cascode bases resistive where the bypass branch turns inductive. The tail gate has a cap_cmim of its own to VSS.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | input | input pair, through the base stoppers, biased from the QAF nodes |
| outp, outn | output | signal cascode collectors through their output stoppers, to the shared tank |
| vcc | supply | collectors of the dump pair |
| sel_pos | input | bases of the positive cascode pair |
| sel_neg | input | bases of the negative cascode pair |
| sel_dump | input | bases of the dump cascode pair |
| tail_bias | input | gate of the tail leg, from the bias mirror |
| vss | supply | tail source, substrate, bypass capacitors and dampers |

## Select levels

A select line is on at the level of the select-on rail and off at the fixed off level. The on rail keeps a fixed drop below VCC over the supply and temperature corners, so the Vce of an on cascode, VCC less the on level plus one Vbe, does not follow VCC. The design gives the on level at the nominal VCC, `supply.vcc_v`, as `supply.select_on_v` and the off level as `supply.select_off_v`. The benches take the drop from `select_on_drop` in `build/k24/bench_params.spice`. The positive state sends the current of the inp device to outp.

The sizing of k24 recorded these levels under `unit.select` in `sizes.json`.

| corner | on level | off level |
|---|---|---|
| typical | 2.2 V | 1.0 V |
| slow_hot | 2.075 V | 1.0 V |
| fast_cold | 2.325 V | 1.0 V |

The tank may swing each output by `unit.output_swing_v` peak, and the npn13G2 card's vce_max is 1.6 V. Every device therefore needs a DC Vce of at most vce_max less the swing, and at least the swing plus `unit.trough_vce_v`, the Vce left at the trough. The sizing refuses an on level at or above VCC, and a supply whose hand Vce of the cascodes (VCC − on level + 0.9 V) or of the input pair (on level − 0.9 V − tail Vds) falls outside that window, with an error that names the design keys.

## Sizing

`python3 -m altbeam size designs/k24.toml`, which `make` runs, sizes the blocks in order and writes each block's section of `build/k24/sizes.json`. The bias block comes first. It runs an rppd at the three corners and records the value and the PTAT factor of each corner in the `bias` section, which the unit cell and the later blocks read. The unit cell then takes these steps from the `[unit]` section of the design file, each from an ngspice run that the `runs` list of `sizes.json` records, and writes the `unit` section.

1. The select levels and the hand headroom check of the section above.
2. A sweep of fT against collector current for one finger at typical finds the peak-fT current. One emitter finger is used unless the largest corner current passes half of it.
3. The collector current starts at gm·VT at 27 C, from the least transconductance `unit.gm_ms`, scaled to slow_hot by the PTAT factor. A sweep at slow_hot raises it in 5% steps, at most 16, until fT reaches `unit.ft_ratio_min` times f0. The typical collector current is the current found, divided by the slow_hot PTAT factor.
4. The tail leg takes the fewest fingers of `unit.tail_finger_um` and length `unit.tail_length_um` whose saturation voltage at slow_hot, at the scaled tail current, stays at or below `unit.tail_vds_min_v`. The base bias holds the tail Vds at `unit.tail_vds_v` at every corner, because it sits one replica diode drop above that voltage.
5. Each bypass capacitor, on the select lines and the tail gate, is the square cap_cmim whose reactance at f0 is `unit.bypass_ohm`, and each damper capacitor the one of `unit.damper_ff`, from a two-point fit of the kit's area and edge capacitance. The base stoppers, the output stoppers and the damper resistors are the narrowest rppd of length `unit.resistor_length_um` that do not exceed `unit.input_stopper_ohm`, `unit.output_stopper_ohm` and `unit.damper_ohm` at typical.
6. One AC run of the rendered cell in the positive state at each of typical, slow_hot and fast_cold, with the designed currents scaled by the PTAT factor of the corner, records the transconductance, the input admittance per base in differential and in common-mode drive, the common-mode transconductance, the output capacitance per collector and the admittance of one output at f0. The selects and the tail gate are fed through the driver resistance `stability.driver_ohm` of the stability bench. `sizes.json` keeps the typical run under `unit.ac` and the others under `unit.ac_slow_hot` and `unit.ac_fast_cold`, and the QAF takes its unit loads from them.

fT is read as |h21|·f at 20 GHz, inside the −20 dB/decade region of one finger, wherever the sizing reads it. The run also reads it at 40 GHz, and `sizes.json` keeps both. Where |h21| crosses one the roll-off is already steeper than 20 dB/decade, so that crossing overstates fT ("Design review table", section "Unit cell repairs", row L1).

Every figure below that comes from a simulation rests on the model cards of ihp-sg13g2 as installed here, whose newest changelog entry is "Unreleased" of 2024-10-14. The `kit` section of `sizes.json` records that entry and the tool versions that the kit lists as tested.

## Results

### Sizes

These are the sizes that `python3 -m altbeam size designs/k24.toml` wrote for the design k24.

| quantity | value |
|---|---|
| collector current per input device, typical | 0.550 mA (gm·VT for 21.3 mS) |
| PTAT factor at slow_hot and fast_cold | 1.077 and 0.867 |
| peak-fT collector current of one finger, typical | 2.5 mA |
| emitter fingers | 1 (0.07 × 0.90 um) |
| fT at slow_hot, 0.593 mA, read at 20 GHz and 40 GHz | 193.7 GHz and 194.8 GHz |
| tail leg | 28 fingers of 2 um, L 0.3 um, saturation voltage 0.246 V at slow_hot |
| bypass capacitors, select lines and tail gate | 17.2 × 17.2 um, 447 fF |
| dampers | rppd 8 × 0.5 um, 25.0 ohm, with cap_cmim 8.2 × 8.2 um, 102 fF |
| base stoppers | rppd 2.0 × 0.5 um, 99.7 ohm |
| output stoppers | rppd 2.5 × 0.5 um, 79.8 ohm |
| transconductance at f0, typical | 11.1 mS, −28.0 degrees |
| common-mode transconductance at f0, typical | 2.29 mS |
| input admittance per base, differential drive | 346 uS and 8.95 fF |
| input admittance per base, common-mode drive | −179 uS and 3.18 fF |
| output capacitance per collector, half of what each output shows through its stoppers | 3.21 fF |
| admittance of one output, input drive off | 43.9 uS and 6.41 fF |

The common-mode rejection at f0 is 13.7 dB, the differential transconductance over the common-mode one, (i_outp + i_outn)/2 over the common input voltage. The tail leg is no current source at 24 GHz, because its drain capacitance shunts it, so the QAF must drive the pair differentially. The common-mode input admittance is negative, which the Stability section takes up.

The transconductance is 53% of Ic/VT. One npn13G2 finger carries 28.5 ohm of emitter resistance in the card of that ihp-sg13g2 snapshot, and the degenerated hand value, gm/(1 + gm·re), is 13.2 mS. More fingers at the same current would lower the current density and with it fT below `unit.ft_ratio_min` times f0 at slow_hot.

### States bench

The testbench `xschem/tb/vga_unit_tb_states.sch` and its control script `vga_unit_tb_states.ctl` step the positive, negative and dump states by alterparam and reset, with an operating point and one AC point at f0 each. The base bias is a replica npn13G2 diode one drop above the designed tail voltage. The tail gate comes from a reference leg of the tail's size whose drain a servo holds at that voltage. Each select comes from its source through the driver resistance `stability.driver_ohm`. Both reference currents rise in proportion to absolute temperature, which stands in for the PTAT bias block that is not built yet, so the rppd spread is not in these currents.

| figure | meaning |
|---|---|
| gm_pos_ms | magnitude of (i into outp − i into outn)/(v_inp − v_inn) in the positive state |
| gm_neg_ms | the same in the negative state |
| negative_ratio | −Re(Gm negative)/Re(Gm positive), 1 when the negative state inverts the sign |
| dump_rejection_db | \|Gm positive\| over \|Gm dump\|, read as 120 dB when the leakage is below a millionth |
| idc_ma | DC tail current |
| collector_ma | DC current into outp in the positive state |
| vbe_replica_v | base-emitter voltage of the replica diode |
| vce_qN_pos_v, vce_qN_neg_v, vce_qN_dump_v | DC collector-emitter voltage of XQN, N from 1 to 8, in the positive, negative and dump states |
| vce_largest_v, vce_least_v | largest and least of the 24 Vce readings |
| output_conductance_us, output_capacitance_ff | admittance into outp in the positive state with the input drive off, its real part and its imaginary part over ω |
| recorded_gm_pos_ms, recorded_output_conductance_us, recorded_output_capacitance_ff | the same figures from the sizing's AC run at the bench's corner |
| gm_over_recorded, output_conductance_over_recorded, output_capacitance_over_recorded | each bench figure over the recorded one |

Each output holds one off cascode from each side of the pair, so in the schematic the dump-state leakage cancels exactly. It shows only through layout asymmetry or mismatch.

The control script prints the Vce of all eight devices from their node voltages after each state's operating point. `python3 -m altbeam.checks.headroom --cell vga_unit` finds every npn13G2 of the cell in its netlist, reads their Vce from the bench log and prints vce_largest_v and vce_least_v, each followed by a line that names the device and state.

In the positive state the control script also drives outp alone, with both input sources at AC zero, as the sizing's AC run does. The post script of the unit bench, `python3 -m altbeam.checks.unit_states --cell vga_unit --sizes build/k24/sizes.json`, prints the headroom figures and then the recorded figures and ratios of the table above. signoff runs it on `$SIGNOFF_DIR/run.log`, the netlist `$SIGNOFF_NETLIST` and the corner `$SIGNOFF_CORNER`. `python3 -m altbeam bench vga_unit_tb_states` runs the same checks on the plain run's log, the netlist of that run and its corner. A log, netlist or corner given as arguments (`LOG --netlist NETLIST --corner CORNER`) takes the place of the environment.

A missing log, netlist, sizes file or corner, a cell without npn13G2, a state without readings, a device missing from a state, or a value that is unreadable or not finite makes the check exit with an error. So does a bench figure that is missing or printed twice, and a corner whose recorded figure is missing or not positive.

All outputs sit at VCC in the bench and the cascodes of a side share one emitter node, so every cascode has a Vce of VCC − (on level − Vbe), the drop of the on rail plus one Vbe, less the drop across its output stopper where it carries current, 44 mV for an on signal cascode. The input pair's Vce is the on level − Vbe − tail Vds and follows VCC one for one. `tests/test_unit_bench.py` holds every reading within 10 mV of these hand values at typical, with Vbe from the replica diode and the collector current of the same run.

The selects must not come straight from ideal sources. With ideal sources on the cascode bases, the first Newton steps of an operating point give the cascodes a volt or more of Vbe, the self-heating of the npn13G2 card returns NaN, and the operating point fails or hangs at fast_cold and at several crossings. Through the driver resistance it converges at every corner and crossing.

### Stability

The testbench `xschem/tb/vga_unit_tb_stability.sch` and its control script `vga_unit_tb_stability.ctl` hold the cell at the bias of the states bench, with the outputs at VCC and the inputs at the base bias. Each select line and the tail gate come from ideal sources through the driver resistance `stability.driver_ohm`, since an ideal source on the line would short its bypass. Each of inp, inn, outp and outn has its own AC source. For each state and each branch scale, the control script drives one port at a time from 1 to 300 GHz, 40 points a decade, with the other three at AC zero, and writes the four port currents to a data file in the run folder.

The kit's cap_cmim card has no inductance. `python3 -m altbeam.checks.stability --cell vga_unit` therefore copies the cell netlist into the run folder with an inductor in series with the top plate of every cap_cmim, as the table below gives, and runs the bench `build/k24/benches/vga_unit_tb_stability.spice` on that copy. Without signoff it runs at `--corner` (typical unless given) on the extracted netlist `build/k24/extracted/vga_unit.spice` that signoff judges, or on the schematic netlist in `build/k24/netlists` with `--schematic`, and `--design NAME` takes another design's build folder. Under signoff it takes the corner from `$SIGNOFF_HEADER` and the cell from `$SIGNOFF_NETLIST`.

Pieces of a net, such as sel_pos__1 in an extracted netlist, count as the net. A cap_cmim on any other net, a netlist with no cap_cmim and a line it cannot read stop the run.

| top plate on | series inductance |
|---|---|
| sel_pos, sel_neg, sel_dump | branch_scale · bypass_branch_l |
| damp_pos, damp_neg, damp_dump | branch_scale · damper_branch_l |
| tail_bias | branch_scale · tail_branch_l |

From the four runs of a state the script builds the 4 × 4 admittance matrix at each frequency. It judges each port's own admittance and, for the input pair and the output pair, the differential-mode admittance (id = (ia − ib)/2 over vd = va − vb, which a floating source across the pair sees) and the common-mode admittance (ic = ia + ib over vc = (va + vb)/2). A negative real part in any of them lets a passive source on that port or mode oscillate with the cell.

| figure | meaning |
|---|---|
| least_conductance_us | least real part over the four port admittances, both output modes and the input differential mode, the three states and all frequencies, branch_scale 1 |
| least_conductance_double_us | the same with branch_scale 2, every branch inductance doubled |
| input_own_common_mode_us, input_own_common_mode_double_us | least real part of the cell's own input common-mode admittance, branch_scale 1 and 2 |
| input_common_mode_us, input_common_mode_double_us | least real part of the whole common-mode admittance at the I and at the Q bases, from `vga_unit_tb_common_mode`, branch_scale 1 and 2 |

A line after the figures names the admittance, state and frequency of each least value.

`tests/test_stability.py` checks the bench three ways. A passive cell of known resistors reads back 1/R on each port within 1%. The differential and common-mode input admittance near f0 agree with the sizing run's per-base figures within 5% in capacitance and 10% in conductance. A copy of the cell with the dampers left out, a planted fault in `tests/faults`, must turn least_conductance_double_us negative on the schematic at fast_cold. The run of `test_cell_without_dampers_fails_at_twice_the_inductance` reads −2759 uS there, in output common mode near 169 GHz.

The output stoppers and the base stoppers keep the real part of every port and output-mode admittance of the extracted cell positive. In the schematic every output admittance keeps a positive real part. The extracted cascode node carries 4.7 fF of wiring, and each signal cascode's collector metal couples 0.18 fF to its emitter line. A capacitive emitter node behind the internal base resistance of a one-finger npn13G2, about 108 ohm in the card, turns a cascode's output conductance negative, most of all in common mode, where both on cascodes draw their base current through the shared bypass branch.

A resistance R in series with a collector of capacitance C adds R·(ωC)² of conductance, which rises with frequency as the negative part does, and costs the same R·(ωC)² as loss at f0. The output stoppers therefore sit at the collectors, where only the cascode's own pin lies behind them. On the extraction, the stability data of `signoff run signoff/phase_shifter.toml` show each output at f0 with 74 uS and 12.9 fF at typical, which the combiner's tank has to carry. The base stoppers hold the single-ended input conductance positive. The runs that set both values are listed in the "Design review table", section "Unit cell repairs", rows L2 and L7.

The tail gate must see a passive source, so the bias block has to feed tail_bias through a passive network, as the driver resistance does here (row L8 of the same section).

The input common mode has figures of its own. Driven in common mode, the pair's emitters follow the bases into the capacitance of the tail node, which gives a negative input conductance from about 1 GHz up to 45 to 63 GHz on the extraction, as in any emitter-coupled pair. The base stoppers cannot cancel it, and the network that drives the bases has to. The base-bias feeds at the QAF inputs do, and the rows `unit_input_common_mode` and `unit_input_common_mode_double` judge the whole common-mode admittance at the bases with the QAF, the feeds and the other units as their source. "Base-bias feeds", section "Benches", describes that bench and gives its figures.

#### Branch inductance

Each branch is estimated as the sum of the partial self-inductances of its straight pieces, from the drawn geometry of `altbeam/layout/vga_unit.py`. A piece of length l, width w and thickness t takes Grover's bar formula, L = 0.2·l·(ln(2l/(w + t)) + 0.5 + 0.2235·(w + t)/l) in nH with l in mm. The thicknesses are those of the kit's typical interconnect stack, 0.42 um for Metal1, 0.49 um for Metal2 to Metal5 and 2.0 um for TopMetal1. A via stack counts as a bar as tall as the stack and as wide as its landing. Each capacitor adds the plate and skin terms of the kit's cap_rfcmim card for its side, which the cap_cmim card lacks. Mutual inductance between pieces is left out, and so is any field solution. The bench puts the worst branch of each kind on every capacitor of that kind, so the sel_dump base that is farthest from its capacitor sets the bypass value.

| piece | length (um) | width (um) | thickness (um) | L (pH) |
|---|---|---|---|---|
| far sel_dump base, Metal1 drop | 4.4 | 2.0 | 0.42 | 1.7 |
| Via1 and Via2 onto the bus | 1.5 | 2.0 | 2.0 | 0.2 |
| Metal3 and Metal4 bus, strapped | 32.7 | 1.6 | 2.0 | 22.4 |
| Via4 and TopVia1 landing | 4.0 | 2.6 | 1.5 | 1.1 |
| TopMetal1 tab | 5.6 | 2.94 | 2.0 | 1.7 |
| 17.2 um plate, cap_rfcmim plate and skin terms | | | | 8.9 |
| Metal5 VSS sheet to the input ptap row | 4.0 | 16 | 0.49 | 0.6 |
| Metal5 to Metal1 stack into the row | 5.5 | 16 | 0.46 | 0.8 |
| **bypass branch, bypass_branch_ph** | | | | **37.5** |
| sel_neg damper, Metal1 drop | 2.9 | 2.6 | 0.42 | 0.8 |
| Metal1 along the rppd head | 8.0 | 1.74 | 0.42 | 4.1 |
| Metal1 to TopMetal1 stack | 7.5 | 1.5 | 1.5 | 3.3 |
| TopMetal1 tab | 1.64 | 2.1 | 2.0 | 0.3 |
| 8.2 um plate | | | | 5.1 |
| Metal5 VSS sheet to the input ptap row, twice the plate wide | 22.5 | 16 | 0.49 | 7.5 |
| Metal5 to Metal1 stack into the row | 5.5 | 16 | 0.46 | 0.8 |
| **damper branch, damper_branch_ph** | | | | **22.0** |
| tail gate, Metal2 | 2.3 | 1.0 | 0.49 | 0.8 |
| Metal2 to TopMetal1 stack | 6.0 | 2.6 | 1.5 | 2.1 |
| TopMetal1 tab | 1.4 | 2.94 | 2.0 | 0.2 |
| 17.2 um plate | | | | 8.9 |
| Metal5 to Metal1 stack into the bottom ring | 5.5 | 19 | 0.46 | 0.8 |
| **tail branch, tail_branch_ph** | | | | **13.0** |

The totals are rounded up to the values in the `stability` table of `designs/k24.toml`, which the sizing copies into `sizes.json` and the bench parameters. The sel_neg bypass branch, with no bus, comes to 15.6 pH.

### Figures

Schematic, from `python3 -m altbeam bench vga_unit_tb_states --schematic --corner typical --corner slow_hot --corner fast_cold`:

| corner | gm_pos_ms | output_conductance_us | output_capacitance_ff | negative_ratio | dump_rejection_db | idc_ma | vce_largest_v | vce_least_v |
|---|---|---|---|---|---|---|---|---|
| typical | 11.12 | 43.81 | 6.413 | 1.000 | 120 | 1.098 | 1.149 | 1.050 |
| slow_hot | 9.97 | 58.22 | 7.034 | 1.000 | 120 | 1.309 | 1.126 | 0.949 |
| fast_cold | 12.43 | 32.75 | 5.826 | 1.000 | 120 | 0.853 | 1.184 | 1.140 |

Schematic, from `python3 -m altbeam.checks.stability --cell vga_unit --schematic --corner CORNER`, in uS:

| corner | least_conductance_us | least_conductance_double_us | input_own_common_mode_us | input_own_common_mode_double_us |
|---|---|---|---|---|
| typical | 0.051 | 0.051 | −1047 | −1147 |
| slow_hot | 0.059 | 0.059 | −885 | −952 |
| fast_cold | 0.040 | 0.040 | −1174 | −1289 |

Extracted with RC from the layout, from `signoff run signoff/phase_shifter.toml`. signoff's extraction gives the wires to an npn13G2 no resistance, as its pex note says, so these figures carry the wiring capacitance and the resistance of the other wires only.

| row | limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| unit_transconductance (mS) | ≥ 8 | 10.88 | 9.72 | 12.20 |
| unit_negative_state | 0.95 to 1.05 | 0.9994 | 0.9992 | 0.9996 |
| unit_dump_rejection (dB) | ≥ 30 | 81.2 | 80.5 | 82.1 |
| unit_gm_recorded | 0.9 to 1.1 | 0.978 | 1.032 | 0.917 |
| unit_output_conductance_recorded | 1.3 to 2.2 | 1.667 | 1.547 | 1.830 |
| unit_vce_largest (V) | ≤ 1.3 | 1.148 | 1.125 | 1.183 |
| unit_vce_least (V) | ≥ 0.6 | 1.050 | 0.949 | 1.140 |
| unit_stability (uS) | ≥ 0 | 0.087 | 0.099 | 0.078 |
| unit_stability_double (uS) | ≥ 0 | 0.087 | 0.099 | 0.078 |
| unit_input_common_mode (uS) | ≥ 0 | 5573 | 5210 | 6234 |
| unit_input_common_mode_double (uS) | ≥ 0 | 5581 | 5213 | 6244 |

The crossing rows run the same bench at −40 C and 85 C with VCC at 2.375 V and 2.625 V, at each of the three corners, twelve runs in all. The largest Vce of the twelve is 1.227 V, on the input pair at fast_cold models, 85 C and 2.625 V, the fast_hot_high crossing. The least is 0.872 V, on the input pair at slow_hot models, −40 C and 2.375 V, the slow_cold crossing.

The stability rows hold their least value at 1 GHz on the output differential mode, where the cascode's output conductance is smallest. The input common-mode rows come from `signoff sim signoff/phase_shifter.toml qaf_stability stability --corner typical,slow_hot,fast_cold`, which gives the cell's own input common mode as −739, −664 and −767 uS, and −748, −673 and −776 uS at twice the branch inductance.

### Recorded figures

The rows unit_gm_recorded and unit_output_conductance_recorded hold the extracted cell to the schematic that the sizing ran. Each divides a figure of the states bench by the same figure of the sizing's AC run at the bench's corner, the transconductance and the conductance of one output in the positive state. The bench measures both as the sizing does, and on the schematic it reads the recorded output conductance within 0.3% at every corner and the typical transconductance exactly.

The extraction puts the collector pin's wiring and the stub up to each output stopper behind the stopper, which raises the conductance that the stopper adds at f0. The extracted output conductance is 1.5 to 1.8 times the schematic's. The extracted output capacitance is about twice the schematic's. `python3 -m altbeam bench vga_unit_tb_states --corner typical --corner slow_hot --corner fast_cold` on the extraction prints output_capacitance_over_recorded as 2.006, 1.921 and 2.106 at the three corners. Most of it is the output tracks beyond the stoppers, which move the conductance little, so that ratio is printed and has no row.

The transconductance ratio also moves with the corner for a reason outside the layout. The bench's reference currents follow absolute temperature alone, while the sizing scales its currents by the PTAT factor of the bias block, which carries the rppd spread. The bench's tail current is thus 11% above the sizing's at slow_hot and 10% below it at fast_cold. On the schematic, from the schematic run above, gm_over_recorded reads 1.059 at slow_hot and 0.935 at fast_cold. The extraction alone costs 1.9% to 2.5% of the transconductance at every corner against the schematic bench.

Planted faults, from the copies that `extracted_copy` in `tests/test_unit_bench.py` draws, netlists and extracts with signoff for each patch of `tests/faults`, run at the three corners by `corner_figures` of the same file. A figure in bold lies outside its row.

| patch | figure | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| `vga_unit_output_stopper_doubled.patch`, each output stopper twice as long | gm_over_recorded | 0.976 | 1.030 | 0.916 |
| | output_conductance_over_recorded | **2.613** | **2.456** | **2.813** |
| `vga_unit_tail_doubled.patch`, the tail leg twice as long | gm_over_recorded | **0.891** | **0.892** | 0.910 |
| | output_conductance_over_recorded | 1.661 | 1.550 | 1.817 |

The doubled tail leg still meets unit_transconductance at every corner, with 8.41 mS at slow_hot. Its tail current falls by 14% at typical and 22% at slow_hot, but by 1.2% only at fast_cold. The lower bound of unit_gm_recorded leaves the extraction 1.9% of room at fast_cold and catches the doubled tail leg by about 1% at typical and slow_hot. That margin is thin because of the bench's stand-in currents. The bounds of unit_output_conductance_recorded lie 16% below the least extracted ratio and 20% above the greatest, and the doubled stoppers pass the upper bound by 11% or more at every corner.

`test_extracted_cell_holds_the_recorded_rows` holds the extraction that `make` writes to both rows at the three corners. `test_doubled_output_stopper_fails_its_row` and `test_doubled_tail_length_fails_its_row` plant each fault in the layout script and the template of a copy, so that the copy passes signoff's match, and fail unless the fault's row fails at one corner at least while the other recorded row holds at all three.

## Layout

`altbeam/layout/vga_unit.py` draws the cell with the kit's SG13_dev PCells. It measures 56.5 × 62.8 um, and signoff counts 3546.3 um² and 151.8 fF of wiring capacitance. A closed ptap1 ring on VSS surrounds the cell.

The tail-gate bypass capacitor sits at the bottom with the tail leg above it. The three select bypass capacitors lie over the tail leg and the input ptap row, and the input pair with its base stoppers sits above them. The six cascodes sit directly over the pair in the order Q7 Q3 Q5 | Q6 Q4 Q8, mirrored about the vertical centre line. Each pair collector climbs 6.2 um on Metal2 to the emitter line of its three cascodes. The bottom plates of the select capacitors are one Metal5 sheet on VSS, which reaches down to the ptap rows and the side rings through full via stacks. The sel_neg bases feed their capacitor straight down through a stack in the centre. The sel_pos and sel_dump bases share a Metal3 bus strapped on Metal4 to a stack on their capacitor's tab, so the far base of each runs 20.7 um and 32.7 um of bus. Each damper rppd stands upright beside its select drop, and its capacitor sits over the cascode row with its bottom plate in the VSS sheet.

Each output stopper sits 0.4 um above its cascode, joined to the collector pin by a 3.1 um Metal1 stub, which the implant spacing to the npn13G2 sets. Everything past the stopper's upper head is outp or outn. The outputs cross above the stoppers on two Metal3 tracks and climb on Metal4 to their ports on the top edge. All four signal collectors reach their ports over the same length.

Only the transistors, the stoppers, the inputs, the outputs and the cascode node are mirror images. One capacitor serves each select line, so the select buses, capacitors and dampers are not.

The extraction by `signoff extract signoff/phase_shifter.toml -D design=k24 vga_unit`, which `make` runs and moves to `build/k24/extracted/vga_unit.spice`, gives these wiring capacitances, summed over the pieces of each net.

| net | total | to VSS | largest to other nets |
|---|---|---|---|
| bottom_p, bottom_n | 4.74 fF | 2.60 fF, 2.63 fF | about 0.4 fF to each of sel_neg and sel_dump |
| collector_3 to collector_6 | 1.20 to 1.22 fF | 0.80 fF | 0.17 fF to the emitter line, 0.12 to 0.13 fF to the output |
| outp | 4.79 fF | 2.86 fF | 1.21 fF to outn, 0.23 fF to vcc |
| outn | 5.29 fF | 2.87 fF | 1.21 fF to outp, 0.80 fF to vcc |

The cascode node carries 2.6 fF to VSS with the cascodes directly over the pair ("Design review table", section "Unit cell repairs", row L4). The outn track runs beside the VCC track, so outn carries 0.57 fF more to VCC than outp.
