# Bias

## Design

The `bias` cell makes every DC level that the shifter's RF cells take from outside, from one PTAT reference. Its core is a ΔVbe cell. Two npn13G2, Q1 with one emitter and Q2 with `reference.emitter_ratio` emitters, sit under two sg13_hv_nmos devices whose gates meet at the node `core`, and an sg13_hv_pmos mirror forces equal currents in both branches. Equal NMOS currents give equal Vgs, so Q2's emitter resistor, `reference.core_resistors` copies of the bias block's PTAT-scaling rppd in series, carries VT·ln(N) and the core current is VT·ln(N)/R. The current therefore follows the PTAT factor of `sizes.json` at every corner, because that factor is read from the same rppd.

A ΔVbe core also has a state with no current. The start-up device XMstart is one sg13_hv_nmos from the PMOS gate node to a sense diode. A long, always-on PMOS pulls its gate node `kick` to VCC while the core is off, so XMstart pulls the PMOS gates down and the mirror drives the core. Once the core current flows, XMsense, which sees the same gate voltage as the core's NMOS over a diode of its own, pulls `kick` down to the sense diode and XMstart turns off. The sense leg switches on at the core's own operating voltage, not at an NMOS threshold, so the start-up device stays on until the core carries current. XMstart is 20 um long, so with its gate at VCC it sinks about a quarter of the core current. The start-up current is therefore bounded, and while the core is held the mirrors drive every tail at a quarter of its current or less. A bench switch from `core` to vss holds the core at zero current and releases it.

PMOS mirror legs copy the core current to three tail references, one for the I VGA, one for the Q VGA and one for the combiner. Each reference is an sg13_lv_nmos leg of the tail's length and about one tail finger's width, whose gate takes the leg current and reaches its drain through an rppd. The rppd drop sets the reference Vds to the tail's designed Vds, `unit.tail.vds_v`, so the reference and the tails are copied at the same Vds and the mirror holds the design current without a servo. Each tail output leaves its reference gate through one rppd, which forms a passive RC with the tail bypass inside the consumer cell (design review L8). The I and Q references are separate, so the gain-trim legs can be added to each.

The VGA base bias `unit_base` is an npn13G2 follower on a string of two diodes and an rppd step that stands on a replica of the reference drain. The string current and the follower current are close, so the follower's Vbe cancels one diode, the rppd step adds the difference between the Vbe of a unit pair device at its collector current and that of the string diode, and the unit's tail node lands at the reference's Vds. The combiner's base bias `combiner_base` is a second follower one more rppd step up the same string, which covers the drop in the combiner's degeneration resistor. Both steps are PTAT currents in rppd, so they track the VT·ln term and the degeneration drop over the corners. The followers' collectors sit one diode below VCC, which keeps their Vce under the card's limit at fast_cold. The combiner's cascode bias `combiner_cascode` is an rppd divider from VCC, 0.3 V below it at typical and following it.

The cell holds no ideal element and has no layout yet.

## Ports

| port | direction | function |
|---|---|---|
| vcc | supply | the core, the mirrors, the followers and the cascode divider |
| vss | supply | ground and substrate |
| core | inout | the PTAT core's NMOS gate node, where a bench switch to vss holds the core at zero current |
| i_tail1, i_tail2, i_tail3 | output | tail_bias1 to tail_bias3 of the I VGA, each through its rppd feed |
| q_tail1, q_tail2, q_tail3 | output | tail_bias1 to tail_bias3 of the Q VGA, each through its rppd feed |
| combiner_tail | output | tail_bias of the combiner, through its rppd feed |
| combiner_cascode | output | cascode_bias of the combiner |
| combiner_base | output | base_bias of the combiner |
| unit_base | output | the VGA base bias, which feeds the base_feed cell |

## Sizing

`altbeam/blocks/reference.py` is the bias block's second sizing step, sizing step 5 of the plan. It runs after the combiner, because it needs the unit and combiner currents, and it owns the `[reference]` table of the design file and the `reference` section of `sizes.json`. The bias block's first step, the PTAT scaling in `altbeam/blocks/bias.py`, runs first, as the unit cell reads it.

1. The rppd of the cell are 0.5 um wide (`reference.resistor_width_um`), and their lengths come from a fit of two rppd runs at typical.
2. The core current is VT·ln(N)/R at 27 C. The reference legs, the base string and its drain replica take `reference.reference_multiplier`, `reference.string_multiplier` and `reference.base_multiplier` core currents, and the reference widths start at the tail's current per um of width.
3. Four ngspice op runs of the cell on its consumers at typical (`reference_typical_0` to `_3`) correct the reference drop, the two string steps, the reference widths and the cascode divider in turn. The consumers are six schematic vga_unit in the positive state, their inputs on `unit_base`, and the schematic combiner.
4. One op run at each corner (`reference_typical`, `reference_slow_hot`, `reference_fast_cold`) records the consumer currents against their design currents, the tail Vds, the reference Vds, the bias levels, the core current against the hand figure, the cell's own VCC current, the Vce of each npn13G2 and the largest voltage across two terminals of each sg13_lv device.

The sizing refuses a consumer current further than `reference.current_tolerance_pct` from its design current at any corner, a tail leg below `unit.tail_vds_min_v` at slow_hot, an npn13G2 Vce above the card's vce_max less `unit.output_swing_v`, and more than 1.32 V across two terminals of an sg13_lv device. The design current is the tail current of `sizes.json` times the corner's PTAT factor.

The sizes below come from `python3 -m altbeam size designs/k24.toml`.

| element | size |
|---|---|
| Q1, Q2 | npn13G2, 1 and 8 emitters |
| core rppd | two of 1 um by 10 um in series, 5278 ohm at typical |
| core and mirror PMOS | sg13_hv_pmos 20 um by 5 um, one per core current |
| core NMOS, XMsense | sg13_hv_nmos 10 um by 5 um |
| XMstart | sg13_hv_nmos 1 um by 20 um |
| pull-up of `kick` | sg13_hv_pmos 0.3 um by 10 um, gate on vss |
| I and Q references | sg13_lv_nmos 2.075 um by 0.3 um, four core currents, mirror ratio 27.0 to the unit tail |
| combiner reference | sg13_lv_nmos 2.025 um by 0.3 um, four core currents, mirror ratio 61.2 to the combiner tail |
| reference drop | rppd 10.92 um, 5685 ohm |
| tail feeds | rppd 10 um, 5218 ohm |
| base string steps | rppd 12.08 um (unit, 6274 ohm) and 8.67 um (combiner, 4543 ohm), two core currents |
| follower loads | rppd 56.34 um (unit, 28.8 kohm) and 122.8 um (combiner, 62.5 kohm) |
| cascode divider | rppd 13.27 um and 108.03 um, 6879 and 54999 ohm |

## Operating point

The sizing's corner runs give these figures on the schematic consumers. The core current is within 0.3% of VT·ln(8)/R at each corner.

| corner | core current | unit tail | combiner tail | unit tail Vds | unit_base | combiner_base | cascode drop |
|---|---|---|---|---|---|---|---|
| typical | 10.20 uA | 1.0998 mA (−0.08%) | 2.5036 mA (+0.14%) | 0.300 V | 1.148 V | 1.260 V | 0.300 V |
| slow_hot | 10.97 uA | 1.1745 mA (−0.93%) | 2.6757 mA (−0.63%) | 0.296 V | 1.112 V | 1.247 V | 0.331 V |
| fast_cold | 8.81 uA | 0.9507 mA (−0.38%) | 2.1604 mA (−0.33%) | 0.304 V | 1.190 V | 1.277 V | 0.297 V |

The percentages are the distance from the design current at the corner. The largest npn13G2 Vce of the cell is 0.84 V, Q5 at fast_cold, and the largest voltage across two terminals of an sg13_lv device is 0.59 V, at slow_hot.

The bench `bias_tb_op` puts the same consumers around the cell, with the extracted units and combiner that signoff judges, and prints the consumer currents, the tail Vds, the bias levels, the cell's own supply current and the Vce of each of its npn13G2. `python3 -m altbeam bench bias_tb_op --corner CORNER` gave these figures. Each run takes 3 to 7 s.

| corner | unit tail | combiner tail | unit tail Vds | combiner tail Vds |
|---|---|---|---|---|
| typical | 1.0853 mA (−1.4%) | 2.5036 mA (+0.1%) | 0.301 V | 0.303 V |
| slow_hot | 1.1600 mA (−2.1%) | 2.6757 mA (−0.6%) | 0.297 V | 0.300 V |
| fast_cold | 0.9377 mA (−1.7%) | 2.1604 mA (−0.3%) | 0.304 V | 0.303 V |

The extracted unit's tail leg takes about 1.3% less than the schematic one at the same gate voltage, and the sizing corrects the widths on the schematic.

## Power

The cell's own VCC current is 302 uA at typical. The table gives the VCC power of each consumer as its tail current times VCC, from the `bias_tb_op` runs above.

| corner | VCC | six units | combiner | bias cell | sum |
|---|---|---|---|---|---|
| typical | 2.5 V | 16.28 mW | 6.26 mW | 0.755 mW | 23.29 mW |
| slow_hot | 2.375 V | 16.53 mW | 6.35 mW | 0.783 mW | 23.67 mW |
| fast_cold | 2.625 V | 14.77 mW | 5.67 mW | 0.741 mW | 21.18 mW |

The bias cell takes less than 4% of the shifter's power. The core, the three references and the base string draw 184 uA of its 302 uA at typical. The combiner's plan holds 2 mW (`combiner.bias_allowance_mw`) for the bias, rails, drivers and decoder. The rails, the drivers, the decoder, the gain trim and the fast_hot_high crossing are in the table by consumer of "Start-up bench power" below.

## Headroom and stability rows

The cell carries the two rows that every cell of the shifter carries, `bias_vce_largest` and `bias_stability`. It has no layout, so signoff judges both on its schematic netlist as the items `bias_vce_largest/schematic` and `bias_stability/schematic`, and the rows themselves stand on the pending list until the layout exists.

### Headroom

`bias_tb_op` prints `vce_q1_op_v` to `vce_q8_op_v`, one for each npn13G2 of the cell, and its post script `python3 -m altbeam.checks.headroom --cell bias` prints the largest and the least of them. The signoff bench `bias_op` runs it, and the row `bias_vce_largest` holds the largest under the card's vce_max less the tank swing budget, as the other cells' Vce rows do. `signoff sim signoff/phase_shifter.toml bias_op --corner typical,slow_hot,fast_cold --schematic` gave these figures.

| corner | largest Vce | least Vce |
|---|---|---|
| typical | 0.781 V, Q5 | 0.459 V, Q7 |
| slow_hot | 0.737 V, Q5 | 0.390 V, Q7 |
| fast_cold | 0.841 V, Q5 | 0.507 V, Q7 |

Q5 is the diode that sets the followers' collector node. The least Vce belongs to the combiner's follower Q7, whose base stands 0.31 V above its collector at slow_hot, and the unit follower Q6's base stands 0.20 V above its own there. Both carry DC alone, so no least-Vce row applies to them.

### Stability

`bias_tb_stability` (xschem testbench and control script) puts the cell among the loads it has in the shifter. Six vga_unit in the positive state take the six tail outputs on their tail gates and bypasses, and their bases hang on the QAF outputs. The base feeds run from `unit_base` to the QAF inputs. The combiner takes `combiner_tail`, `combiner_cascode` and `combiner_base` through the bias routes that its own stability bench estimates (`stability.combiner_tail_feed_ph` and its neighbours). A zero-volt sense sits between each of the eleven ports and its load, `core` included, and a second one between `unit_base` and the bias port of the base feeds.

The control script drives one load node at a time with an AC current from 1 to 300 GHz, 40 points a decade, and writes the node voltage and the sense current to a data file. A current source leaves its node free, so every other port keeps its load, and the sense current over the node voltage is the cell's own admittance at the driven port. The run that drives `unit_base` also writes the current into the base feeds.

`python3 -m altbeam.checks.stability --cell bias --corner CORNER` copies the units and the base feeds with an inductor in series with each cap_cmim, the unit's branches in the units and `stability.decoupling_branch_ph` at the feeds' decoupling, and runs the bench at branch scale 1. Under signoff the bench `bias_stability` runs the same command.

| figure | meaning |
|---|---|
| least_conductance_us | least real part of the admittance into the eleven ports, row `bias_stability` |
| feed_conductance_us | least real part of the admittance into the bias port of the base feeds, row `base_feed_stability` |

The follower on `unit_base` drives the 4 pF decoupling of the base feeds, the capacitive load that can turn an emitter follower's input resistance negative. Its base sits on the diode string, whose low resistance holds it, and the real part at `unit_base` never falls below 0.98 mS. `signoff sim signoff/phase_shifter.toml bias_stability --corner typical,slow_hot,fast_cold --schematic` gave these least values in uS, each at 1 GHz unless its frequency is given.

| port | typical | slow_hot | fast_cold |
|---|---|---|---|
| i_tail1 to q_tail3, each | 154.2 | 139.7 | 171.2 |
| combiner_tail | 132.6 | 122.1 | 144.5 |
| combiner_cascode | 163.6 | 147.5 | 182.9 |
| combiner_base | 776.2 at 1.68 GHz | 757.0 at 1.26 GHz | 1013 at 2 GHz |
| unit_base | 1025 at 29.9 GHz | 986.2 at 26.7 GHz | 1321 at 37.7 GHz |
| core | 381.1 | 339.6 | 447.1 |

Each tail output leaves through its rppd feed and reads its least value at 1 GHz, the lower end of the sweep. At 1 GHz the cascode output reads the two rppd of its divider in parallel, 163.56 uS from their typical values in `sizes.json`. Plain runs of the stability command on the extracted units, QAF and combiner gave the same `least_conductance_us`, and no port's least value moved by more than 0.5%. They took 21 to 99 s per corner, against 5 to 12 s on the schematic netlists.

`tests/test_bias_rows.py` holds the check to hand-made data files and runs the bench twice at typical. On resistors in place of every cell each port must read its own resistor, and on the schematic netlists the cascode output must read its divider within 1%. It also holds the Vce readings of `bias_tb_op` to the cell's npn13G2 and the headroom check to hand-made logs.

## Start-up

The bench `bias_tb_startup` proves that the bias starts and that the select lines switch, which no operating point can show (design review R9). It holds the shifter's top cell `phase_shifter`, whose schematic wires the bias, the base-bias feeds, the QAF, the decoder, the select bank, the two VGAs and the combiner as the shifter will be. The outputs see the stated load of 50 ohm per side, and the inputs carry only the base-bias feeds. The signoff bench `startup` runs it, and its post script is `altbeam/checks/startup.py`.

The bench first solves the operating point at full supply and code 0. It then runs one transient from all-zero with uic, with a fixed length of 160 us and a largest step of 100 ns.

| time | event |
|---|---|
| 0 to 1 us | VCC ramps from zero |
| 0 to 100 us | VDD ramps from zero |
| 110 to 120 us | a bench switch from the core node to vss holds the PTAT core at zero current |
| 120 us | the switch releases the core |
| 130 to 159 us | the code steps 0, 1, ... 15, 14, ... 0, one step per microsecond, from ideal sources at the VDD level |

One run carries both ramp times, VCC the fast one and VDD the slow one, so that CI runs the transient once per corner. A ΔVbe core can start by itself during a ramp, so only the hold and release shows the start-up device at work (finding N4 of the plan review). The bench probes the tail currents as the emitter currents of each pair's two npn13G2 and writes the transient's samples to `startup.data` in its run folder.

The post script fails a run whose operating point puts any tail further than 10% from its design current, which is twice the unit's collector current or the combiner's tail current of `sizes.json` times the corner's PTAT factor. This rules out an operating point in the zero state. It also fails a run whose hold moves no tail by half its current, since such a switch does not reach the core, and a run whose code sequence differs from 0 to 15 to 0. It prints these figures.

| figure | meaning |
|---|---|
| bias_error_pct | the larger of the largest tail-current error just before the hold and at the end of the run, in percent of the operating point |
| select_errors | the count of select lines off their rail at the end of each of the 31 code steps after the release, judged against the decoder's truth table |
| hold_change_pct | the largest tail-current change at the end of the hold |
| op_design_error_pct | the largest distance of the operating point from the design current |

A select line counts as on its rail within 0.1 V. The on rail is VCC less the drop of `supply.select_on_v` below `supply.vcc_v`, and the off rail is `supply.select_off_v`. A transient that reads zero after the release gives a bias_error_pct of 100 and fails the row `startup_bias`.

While the core is held, XMstart still sinks its bounded current through the PMOS diode, so the mirrors keep every tail at 13 to 37% of its current (hold_change_pct in the table below). The hold therefore moves the tails down by more than the post script's half.

The fault `startup_device_removed` removes XMstart from the cell. `tests/test_startup_fault.py` renders the bias from a patched copy of the templates and runs the bench at the three corners on the extracted units. `python3 -m pytest -q tests/test_startup_fault.py` reads a bias_error_pct of 100 at each corner, because the planted core started neither in the supply ramps nor after the release. Its operating point still lies within 2.4% of the design current, since the operating point needs no start-up device. The planted runs took about 410 s each, two at a time, and the test 877 s in all. That is too long for CI, so `make startup-fault` runs the planted bench outside CI, and CI keeps the test that the patch removes XMstart alone. The fault is also a `[[fault]]` entry on `spec:startup_bias` in the shifter's signoff configuration, marked for `--release` runs for the same reason.

The select bank holds every select line at the on rail while VDD is low, and releases the lines to the decoder once VDD passes its detector's level ("Select rails and drivers", section "Power-up"). The bench runs at a relative tolerance of 1e-5 (`.options reltol=1e-5` beside Gear). At the default tolerance the transient stopped with timestep too small at the release, 81.7 us at typical, with the trouble reported in a combiner cascode, although no node outside the detector had moved. On copies of the deck at typical, a 20 ns largest step, the trapezoidal rule, backward Euler, a pivot ratio of 0.1, four iterations per step and a relative tolerance of 1e-4 each stopped within 0.2 us of the same point, and a relative tolerance of 1e-5 ran through.

| corner | bias_error_pct | select_errors | hold_change_pct | op_design_error_pct | run time (s) |
|---|---|---|---|---|---|
| typical | 0.00011 | 0 | 79.3 | 0.19 | 220 |
| slow_hot | 0.00028 | 0 | 86.9 | 1.15 | 217 |
| fast_cold | 0.000072 | 0 | 63.7 | 0.46 | 233 |

Each row comes from `signoff sim signoff/phase_shifter.toml startup --corner CORNER --out FOLDER` on the schematic netlists, with two corners running at once, one thread each. The run time is the command's wall time. The rows `startup_bias` and `code_switching` are met at the three corners on the schematic.

The slow_cold crossing ran once outside CI, as `signoff sim signoff/phase_shifter.toml startup --corner slow_hot --at temp=-40 --out FOLDER` in 4 min 50 s. Its transient ran through. signoff's own post step failed that run, because it takes the PTAT factor of the named corner, slow_hot. `python3 -m altbeam.checks.startup --sizes build/k24/sizes.json --corner slow_cold --ptat-factor 0.71345 FOLDER/spec/startup/slow_hot_temp_-40.0/run.log` read it with the factor of the crossing, (233.15/300.15) times the rppd's typical value over its value at the slow corner and -40 C (2639 and 2873 ohm in a one-resistor ngspice run of the kit's card). It printed a bias_error_pct of 0.00024, no select line off its rail, a hold_change_pct of 84.1 and an op_design_error_pct of 5.65, with the unit tails at 740.9 uA and the combiner tail at 1690.6 uA.

The bench took three attempts to finish. The first two stopped in the VDD ramp, at 55 to 62 us, and smaller steps, rshunt, a larger gmin, more iterations and KLU did not clear that stop. In the last 5 us before the stop at typical, a copy of the deck that saved more nodes read every select line at 1.19 V, on the off rail, which stood at 1.18 V with the on rail at 2.25 V. The level shifters of the lines whose inputs were high had not turned at VDD 0.69 to 0.75 V. All three cascode pairs of a unit then shared its tail current, 1.08 mA in unit 1 of the I VGA, with their emitters at 0.38 V, while the input pair's bases stood at 1.14 V, so the input pairs were saturated by 0.76 V. The third attempt added the power-up hold to the select bank, and the run then reached the release, where the tighter tolerance carried it through. A copy of the deck from before the hold, at the same tolerance, came no further than 62.17 us at typical in its last 45 s and was ended there.

## Start-up bench power

The start-up bench prints the supply power of its operating point at code 0. The units and the combiner are their tail currents times VCC, and the rest of VCC is the bias cell, the rails, the drivers' level shifters and the base currents.

| figure | meaning |
|---|---|
| units_mw | the six units |
| combiner_mw | the combiner |
| vcc_rest_mw | VCC power less the units and the combiner |
| vcc_power_mw, vdd_power_mw | each supply's power |

The table gives the power by consumer at code 0 from the operating point of `signoff sim signoff/phase_shifter.toml startup --corner CORNER` at the three corners and from `--corner fast_cold --at temp=85` at the fast_hot_high crossing. The bias cell's own power comes from the sizing runs of `python3 -m altbeam size designs/k24.toml` ("Operating point" above), and at the crossing from `signoff sim signoff/phase_shifter.toml bias_op --corner fast_cold --at temp=85 --schematic`. The rails and drivers are the rest of VCC less the bias cell. The decoder and the drivers' inverters are static CMOS, so VDD carries leakage alone. The tails carry their current in every state, so the power of the other codes differs only by the base currents of the selected cascodes.

The gain-trim legs are not built. The table carries them as the units' power times `combiner.trim_share`, 15% at full scale and 8/15 of that at mid scale, as the combiner's power plan does. Powers are in mW.

| corner | VCC | units | combiner | bias cell | rails and drivers | VDD | total | trim at mid scale | trim at full scale | margin to 40 mW |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 2.5 V | 16.48 | 6.26 | 0.755 | 0.334 | 4.5 nW | 23.82 | 25.14 | 26.30 | 13.70 |
| slow_hot | 2.375 V | 16.70 | 6.35 | 0.784 | 0.193 | 3.2 nW | 24.03 | 25.36 | 26.53 | 13.47 |
| fast_cold | 2.625 V | 14.96 | 5.67 | 0.741 | 0.454 | 8.3 nW | 21.82 | 23.02 | 24.07 | 15.93 |
| fast_hot_high | 2.625 V | 23.76 | 8.97 | 0.983 | 0.405 | 277 nW | 34.12 | 36.02 | 37.69 | 2.31 |

The fast_hot_high crossing with the trim at full scale is the tightest case, 37.69 mW against the specification's 40 mW power row. The combiner's plan allows 2 mW for the bias, rails, drivers and decoder, and they take 1.39 mW there. The power row itself stays pending until the states bench of the whole shifter judges it.
