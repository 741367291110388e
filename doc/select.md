# Select rails and drivers

## Design

The select bank turns the decoder's 18 outputs at the VDD level into the cascode select levels of the six VGA units. It holds one `select_rails` and 18 `select_driver`, one for each decoder output. The rails need no current from the bias cell.

`select_rails` is an rppd string from VCC to VSS. Its top resistor drops the on rail below VCC, its middle resistor lies between the on and the off rail, and its bottom resistor holds the off rail above VSS. The string divides VCC, so the drop and the off level move in proportion to VCC, and the on rail follows VCC over the corners. The top resistor also carries the base current of the twelve on cascodes, which the sizing reads from an operating point of the unit at typical. Each rail has its own cap_cmim decoupling.

`select_driver` has a thin-oxide inverter at VDD, a cross-coupled level shifter to VCC and an output stage between the two rails. The level shifter's nodes swing from VSS to VCC, and the output stage's gates swing with them, so those six devices are sg13_hv, as is the hold device below. The driver draws no static current.

While VDD is low, the decoder's outputs cannot turn the level shifters, and a shifter left to itself can put its line anywhere between the rails. The bank therefore holds every line at the on rail until VDD is up, so that each unit keeps its cascodes on and a collector path for its tail. A VDD-low detector in the bank drives the `vdd_low` port of each driver, where an sg13_hv nmos (XM9) pulls the shifter's node `shift_n` low and so turns the output's pmos on.

The detector is a replica of one half of a level shifter. An sg13_hv nmos with its gate at VDD (XMsense) pulls the node `detect` down against a long, weak sg13_hv pmos (XMhold), and two sg13_hv inverters at VCC buffer `detect` to `vdd_low`. The first inverter's output `ready` also drives the gate of XMhold, so the detector latches once it trips and then draws no current. A cap_cmim from VCC to `detect` makes the detector come up in the hold state while VCC ramps, whatever VDD does. XMsense and XMhold are sized so that the detector trips above the VDD at which the shifters turn and below the lowest VDD of the corners. Every device of the detector sees VCC, so all of them are sg13_hv.

## Ports

| cell | port | direction | use |
|---|---|---|---|
| select_rails | vcc, vdd, vss | supply | VCC feeds the string; vdd is not used inside |
| select_rails | on | output | the select-on rail |
| select_rails | off | output | the off rail |
| select_driver | input | input | a decoder output at the VDD level |
| select_driver | output | output | the on rail while input is high, the off rail while it is low |
| select_driver | on, off | input | the two rails |
| select_driver | vcc, vdd, vss | supply | VCC for the level shifter, VDD for the inverter |
| select_driver | vdd_low | input | from the bank's VDD-low detector, at VCC while VDD is low, which holds the output at the on rail |
| select_bank | i_sel_pos1 to q_sel_dump3 | input | the decoder's 18 outputs in the decoder's order |
| select_bank | i_sel_pos1_rail to q_sel_dump3_rail | output | the 18 select lines to the units, in the same order |
| select_bank | vcc, vdd, vss | supply | |

## Sizing

The select block sizes after the VGA block. `python3 -m altbeam size designs/k24.toml` writes its results under `select` in `sizes.json`.

1. An operating point of one vga_unit in the positive state at each corner gives the current into its on select line (`select.line_load`).
2. The string current at the nominal VCC is `select.rail_current_ua`. The middle and bottom resistors take the string current and the top one the string current with the on rail's load, so the rails sit at `supply.select_on_v` and `supply.select_off_v` at typical. Two rppd runs at the string's width give the sheet and head resistance from which the lengths follow.
3. The most lines that one change of code turns on, and turns off, is six. Each line carries the unit's bypass and damper capacitance. The decoupling of each rail is the capacitance that shares the charge of six lines swung between the rails with a droop of `select.droop_v`, drawn as squares of `select.decoupling_side_um`.
4. The rail levels at each corner follow from the string with the rppd spread of the corner and the line load there.

The devices of the drivers and of the VDD-low detector take their sizes from the `[select]` keys of the design file, and `sizes.json` carries them under `select.driver` and `select.detector`.

## Bench

`select_bank_tb_switching` holds the bank, the decoder and both VGAs of schematic units as the load, each select line through a zero-volt sense source. The units' tails take a plain mirror of the PTAT bench current, since the servo of the states bench runs away in a transient. The bank and the units have their own VCC sources. The control script takes an operating point at code 0, the impedance of one high and one low line from 1 to 300 GHz, the impedance of a second, unloaded `select_rails` from 1 kHz to 300 GHz, and a transient through the codes 0, 4, 8, 12 and 0, one step each 300 ns. Each step turns six lines on and six off, and every line rises and falls.

`python3 -m altbeam.checks.rails` is its post script. It reads the code from the code bits, reads each line against its rail 1 ns before the next step, counts the lines farther than `select.line_tolerance_v` from their rail, and takes the droop from each rail's level at the end of the step before. It prints the largest voltage across two terminals of each device kind of the bank over the whole transient, and the highest and lowest level of the decoder's outputs. A missing, empty or garbled data file fails it.

signoff runs a bench only around a listed cell, and the bank becomes one with its layout, so the bench is not in the shifter's configuration yet. `tests/test_select.py` runs `python3 -m altbeam bench select_bank_tb_switching --corner CORNER --schematic` at the three corners, each in about 30 s alone, and holds the figures below to the design. Every figure in the tables comes from these runs.

## Levels

The on rail is held within `select.on_tolerance_v` of VCC less the drop from `supply.vcc_v` to `supply.select_on_v`, and the off rail within `select.off_tolerance_v` of `supply.select_off_v`. The sizing's string formula (`select.levels`) meets each rail within 5 mV.

| corner | VCC (V) | on rail (V) | drop (V) | off rail (V) | high line below on rail (mV) | low line from off rail (mV) | lines on the wrong rail |
|---|---|---|---|---|---|---|---|
| typical | 2.5 | 2.2019 | 0.2981 | 1.0009 | 0.98 | 0.03 | 0 |
| slow_hot | 2.375 | 2.0598 | 0.3152 | 0.9362 | 4.17 | 0.06 | 0 |
| fast_cold | 2.625 | 2.3222 | 0.3028 | 1.0558 | 0.15 | 0.01 | 0 |

A high line sits below its rail by its unit's base current times the driver's resistance. At slow_hot, 4.17 mV over the sized 4.24 uA gives 983 ohm against the 988 ohm of the AC run.

## Impedance

| corner | on rail at 1 kHz (ohm) | off rail at 1 kHz (ohm) | either rail, largest from 1 to 300 GHz (ohm) | high driver at 1 GHz (ohm) | low driver at 1 GHz (ohm) | driver, largest real part from 1 to 300 GHz (ohm) |
|---|---|---|---|---|---|---|
| typical | 1669 | 3982 | 3.6 | 711 | 530 | 711 |
| slow_hot | 1847 | 4421 | 3.3 | 988 | 832 | 988 |
| fast_cold | 1498 | 3557 | 4.0 | 506 | 316 | 506 |

The stability benches of the unit, the vga and the decoder feed each select line through `stability.driver_ohm`, 1 kohm. The drivers' real part stays below it at every corner and frequency of the sweep, and falls as the drain capacitance takes over. Above a few GHz the unit's own bypass, 15 ohm at f0, and its damper set the line's impedance, so the driver adds little there. The assumption therefore holds and `stability.driver_ohm` is unchanged. The stability benches were not rerun with the drivers' figures.

## Droop

| corner | on rail droop (mV) | off rail droop (mV) |
|---|---|---|
| typical | 96.1 | 90.6 |
| slow_hot | 87.8 | 82.7 |
| fast_cold | 102.6 | 97.0 |

The sizing's charge-sharing formula gives 94.5 mV on each rail (`select.droop`). The rails recover through the string, about 64 ns on the on rail and 154 ns on the off rail at typical, so 300 ns after a step the off rail still lies up to 16 mV above its level. The lines follow their rails, and none lies off its rail by more than 5 mV.

## Device voltages

| corner | largest across an sg13_lv device (V) | largest across an sg13_hv device (V) | decoder outputs, lowest to highest (V) |
|---|---|---|---|
| typical | 1.262 | 2.972 | −0.038 to 1.228 |
| slow_hot | 1.141 | 2.812 | −0.033 to 1.115 |
| fast_cold | 1.373 | 3.100 | −0.049 to 1.350 |

The figures are transient peaks. While the level shifter switches, the gate-drain capacitance of its input devices kicks the decoder's output and the inverter's output past VDD and below VSS, and the shifter's low node dips below VSS before the latch turns. At fast_cold that puts 1.373 V across the inverter's sg13_lv pmos and about 1.40 V across the decoder's output devices, past the 1.32 V that sg13_lv may see. Both are listed misses in `tests/misses.md`. The fast_hot_high crossing has the VCC and VDD of fast_cold, so the supply-bound levels are the same there. It was not run.

## Power

The sizing's string formula gives 0.378 mW from VCC at typical, 0.308 mW at slow_hot and 0.465 mW at fast_cold (`select.levels`). The bench reads 0.396, 0.359 and 0.470 mW from the bank's VCC at code 0, string and load together, and under 1 nW from its VDD.

## Power-up

The start-up bench of the bias, `bias_tb_startup`, is the bench that ramps VDD, so it shows the hold and its release ("Bias", section "Start-up"). VCC ramps in 1 us and VDD in 100 us. The table reads each run's `startup.data` from `signoff sim signoff/phase_shifter.toml startup --corner CORNER`. The release is the first sample after the VCC ramp at which a select line lies more than 0.4 V below VCC, and the VDD there is the ramp's level at that time.

| corner | VDD of the corner (V) | VDD at the release (V) | lowest line during the hold (V) | VCC less that line (V) |
|---|---|---|---|---|
| typical | 1.2 | 0.981 | 2.108 | 0.392 |
| slow_hot | 1.08 | 0.954 | 1.980 | 0.395 |
| fast_cold | 1.32 | 0.988 | 2.235 | 0.390 |

During the hold all 18 lines stand on the on rail, which then carries three times the base current of any code, so the lines stand 80 to 94 mV below the on rail's level of section "Levels". Every unit conducts through all three cascode pairs. In a copy of the start-up deck at typical that saved more nodes, the input pairs' collectors stood 0.25 V above their bases during the hold. When the hold ends, the drivers whose inputs are low turn to the off rail at once, twelve lines against the six of the largest code step.

Between the VDD at which a driver's input devices can first pull its shifter and the release, a driver whose input is low conducts from VCC through XM6 and its input device XM4, and through XM5 and the hold device XM9. This current flows only in that part of the VDD ramp. The start-up bench reads the same VCC current at 40 us and at 105 us, 9.53 mA at typical, 10.12 mA at slow_hot and 8.33 and 8.31 mA at fast_cold, with a peak of 11.14, 11.06 and 11.02 mA at the release, where twelve lines swing at once. Once the detector has tripped, no device of the hold conducts, and the switching bench, which starts at full VDD, reads the bank's VCC power of section "Power".
