# Combiner benches

## Design

Three benches hold the `combiner` cell: `combiner_tb_tank` sweeps the tank node under the twelve units of both VGAs, `combiner_tb_gain` drives the tank node at f0 and reads the gain into the stated load, and `combiner_tb_stability` reads the real part of the port and mode admittances from 1 to 300 GHz. Each runs at the corners of the shifter's limits file, typical, slow_hot and fast_cold, and `make benches` netlists them with the others. Each ngspice run uses one thread.

The bias block does not exist yet, so bench-only sources bias the cell. No ideal element enters the cell itself.

| pin | bench source |
|---|---|
| tail_bias | a servo that holds a replica of the combiner's tail leg, of the size `combiner.tail` and carrying `combiner.tail_current_a`, at the unit's tail_vds_v. It is linear about 0.6 V on the gate with a gain of 10, because the clamped servo of the unit benches left no operating point at slow_hot, and it serves op and AC runs only |
| base_bias | a unity buffer on a replica of one side of the pair, an npn13G2 of `combiner.emitter_fingers` on a degeneration rppd over a source at `combiner.tail.vds_v`, carrying half that current |
| cascode_bias | the select-on level, VCC less `supply.vcc_v` − `supply.select_on_v`, through `stability.driver_ohm` |
| vcc | the corner's VCC |
| outp, outn | the stated load, `port_ohm`/2 from each output to ground |

Both replica currents follow the PTAT reference of the VGA states bench ("VGAs and decoder", section "States bench"): an rppd of the bias block's sizing at 1.0 V scales the design current by T/300.15 K and by that rppd's typical value over its present one. The base replica sets the tail leg's Vds. The cascode bias comes through the driver resistance for the reason that "vga_unit", section "States bench", gives for the selects.

## Tank bench

`combiner_tb_tank` includes the schematic netlist of the vga and hangs both VGAs on tankp and tankn, the collectors of all twelve units on the tank. The code is 0: every unit of the I VGA is on its positive select and every unit of the Q VGA on its dump select, each select through its own driver resistance from the on and off rails of the VGA states bench. The units' inputs sit on their replica base bias, an AC ground, and their tails take the PTAT current through the servo of that bench. The combiner drives the stated load.

A 1 A AC current source between tankn and tankp drives the tank differentially. A lone inductor3 of the tank spiral's geometry, its tap on VCC, has a probe of its own, and its admittance comes off the tank's, so the node figures hold everything on the node but the spiral.

| figure | meaning |
|---|---|
| vcc_ma | VCC current of the units and the combiner |
| tank_impedance_ohm | \|Z\| per side at f0, half the differential impedance |
| node_conductance_us, node_capacitance_ff | admittance per side at f0 of the units, the shunt rppd, the combiner input through C0 and any wiring, the tank's less the lone spiral's |
| tank_peak_hz | frequency of the largest differential impedance from 18 to 30 GHz in 10 MHz steps |
| tank_peak_impedance_ohm | \|Z\| per side there |

A largest value at either end of the sweep is no peak. The control script then divides by zero, and the run stops with an ngspice error.

The post script `python3 -m altbeam.checks.tank --cell combiner --sizes build/k24/sizes.json` reads the log and the sizing's prediction at the run's corner (`combiner.prediction`).

| figure | meaning |
|---|---|
| predicted_tank_peak_hz, predicted_tank_impedance_ohm | the prediction |
| tank_peak_offset_pct | 100·\|peak − f0\|/f0 |
| tank_peak_prediction_pct | 100·(peak − predicted peak)/predicted peak |
| tank_impedance_ratio | tank_impedance_ohm over its prediction |

## Gain bench

`combiner_tb_gain` drives tankp and tankn from two ideal sources on VCC, 0.5 V each in antiphase, so the tank spiral carries no signal current of the bench's making and the tank voltage is 1 V differential at f0.

| figure | meaning |
|---|---|
| vcc_ma | VCC current, the collector current of both sides |
| tail_vds_v | DC voltage of the tail node |
| vce_q1_bias_v to vce_q4_bias_v | DC Vce of XQ1 to XQ4 |
| gain_db | 20·log10(\|Vout+ − Vout−\|/\|Vtank+ − Vtank−\|) |
| input_conductance_us, input_capacitance_ff | admittance per side at the tank ports, (i into tankp − i into tankn)/(Vtank+ − Vtank−), its real part and its imaginary part over ω |

The input admittance is the cell's, so it holds the tank spiral and the shunt rppd beside the coupled bases, and its capacitance is negative where the spiral outweighs them.

The post script `python3 -m altbeam.checks.gain --cell combiner --sizes build/k24/sizes.json` finds every npn13G2 of the cell in the netlist, as `python3 -m altbeam.checks.headroom` does, and prints vce_largest_v and vce_least_v with the device of each. It then prints predicted_gain_db and gain_over_prediction_db, gain_db less the prediction at the run's corner.

Under signoff both post scripts read `$SIGNOFF_DIR/run.log`, `$SIGNOFF_CORNER` and, for the gain, `$SIGNOFF_NETLIST`. `python3 -m altbeam bench` runs them on its plain run. A missing, unreadable, non-finite or repeated reading, a device without its Vce, a missing prediction at the corner or a peak, impedance or f0 that is not positive makes them exit with an error.

## Stability bench

`combiner_tb_stability` holds tankp and tankn at VCC and outp and outn at ground, each through an AC source, and drives the four ports one at a time from 1 to 300 GHz at 40 points a decade for each branch scale. The cell's pins take their bias through feed inductors from an AC ground: VCC from the supply, base_bias from the buffered replica, tail_bias from the servo of the tail replica, and cascode_bias from a node that 1 uF holds behind the driver resistance. Each feed inductor is `branch_scale` times its estimate. `python3 -m altbeam.checks.stability --cell combiner` copies the cell netlist with an inductor in series with every cap_cmim, as for the unit ("vga_unit", section "Stability"), builds the 4 × 4 admittance matrix and judges each port and the differential and common modes of the tank pair and the output pair together.

| figure | meaning |
|---|---|
| least_conductance_us | least real part over the four ports and the four modes at all frequencies, branch_scale 1 |
| least_conductance_double_us | the same with every branch and feed inductance doubled |

Either plate of a coupling or load capacitor may face the tank or the collector in the layout, so both nets of each take its branch.

| top plate on | series inductance | estimate |
|---|---|---|
| cascode_bias, base_bias, tail_bias | bypass_branch_l | the unit's bypass branch, for capacitors of the unit's side |
| damp | damper_branch_l | the unit's damper branch, for a capacitor of the unit's side |
| tankp, tankn, base_p, base_n | combiner_coupling_branch_l | Grover's bar formula on 30 um of TopMetal1 2 um wide, plus the plate and skin terms of the kit's cap_rfcmim card for the sized side |
| collector_p, collector_n, outp, outn | combiner_load_branch_l | the same route and the load capacitor's side |

| feed | inductance | estimate |
|---|---|---|
| vcc, both centre taps | combiner_vcc_feed_l | Grover's bar formula on 50 um of TopMetal2 at the spirals' 5 um width |
| cascode_bias, base_bias, tail_bias | combiner_cascode_feed_l, combiner_base_feed_l, combiner_tail_feed_l | Grover's bar formula on 100 um of TopMetal1 2 um wide |

The design file holds each value in `[stability]`. The routes are assumed lengths, not drawn ones, and stand until the combiner's layout gives its own. Mutual inductance is left out.

## Rows

| row | figure |
|---|---|
| combiner_tank_centre | combiner_tank.tank_peak_offset_pct, at typical only, since the tank is centred between the slow_hot and fast_cold node capacitances |
| combiner_tank_prediction | combiner_tank.tank_peak_prediction_pct |
| combiner_tank_impedance | combiner_tank.tank_impedance_ratio |
| combiner_gain_prediction | combiner_gain.gain_over_prediction_db |
| combiner_vce_largest, combiner_vce_least | combiner_gain.vce_largest_v, combiner_gain.vce_least_v |
| combiner_stability, combiner_stability_double | combiner_stability.least_conductance_us and least_conductance_double_us |

signoff runs a bench only around a listed cell, and the combiner becomes one with its layout. Until then the rows stand on the pending list.

## Results

The figures below come from `signoff run signoff/phase_shifter.toml -D design=k24 -v` at commit 0f8ec30, on the extracted combiner, the extracted units and QAF, and the vga and decoder schematics. Every row passed at every corner.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| tank_peak_hz (GHz) | 23.88 | 23.46 | 24.30 |
| tank_peak_offset_pct | 0.50 | | |
| tank_peak_prediction_pct | −0.82 | −0.79 | −0.87 |
| tank_impedance_ohm | 333.4 | 313.0 | 334.3 |
| tank_impedance_ratio | 1.023 | 1.000 | 1.044 |
| node_capacitance_ff | 117.8 | 122.2 | 113.6 |
| node_conductance_us | 1309 | 1379 | 1290 |
| gain_db | −6.55 | −7.80 | −5.50 |
| gain_over_prediction_db | −0.87 | −0.73 | −1.07 |
| vcc_ma of the gain bench | 2.50 | 2.66 | 2.18 |
| vce_largest_v, at XQ3 | 1.154 | 1.129 | 1.189 |
| vce_least_v, at XQ1 | 0.947 | 0.840 | 1.051 |
| least_conductance_us | 0.123 | 0.148 | 0.100 |
| least_conductance_double_us | 0.123 | 0.148 | 0.100 |

The least conductance lies in the output differential mode at 1 GHz at every corner, where C1 leaves the outputs nearly open.

Before the cascode stoppers, `python3 -m altbeam.checks.stability --cell combiner --schematic` read −3281 uS in the output common mode at 300 GHz at fast_cold, and −96716 uS near 225 GHz at typical with twice the estimates. With stoppers of 50 ohm the extracted cell still read −373 uS in the tank differential mode near 159 GHz at fast_cold with twice the estimates, and the same check on copies of that extraction with the stoppers at 100 ohm read above zero at every corner, once and twice. The design review's cases T3 and T8 give the steps.

## Tests

`tests/test_combiner_benches.py` feeds both post scripts hand-made logs, with each row's figure just inside and just past its limit, the Vce extremes in both orders, and missing, garbled, non-finite and repeated readings, all of which must fail. Hand-made stability data put the least conductance just either side of zero on a tank port and on an output port, and a missing data file must fail. It checks the combiner's stability description, the branch of every cap_cmim in the rendered netlist, and the modes of a hand-made admittance matrix. It then runs each bench at typical on the combiner's schematic and holds it to a hand calculation.

| bench | hand calculation | tolerance |
|---|---|---|
| combiner_tb_tank, on the extracted units | 1/(2π·sqrt(L·C)) with L half the model's differential inductance and C the bench's node capacitance plus the spiral's own capacitance per side from the model | 3% |
| combiner_tb_gain | the pair's degenerated gm at the bench's collector current, times its share of the tank voltage through C0 onto the base feed and the input capacitance, times the L-section's collector resistance beside the load spiral's loss (the model's Q), times the divider of C1 into the 50 ohm side | 1.5 dB |
| combiner_tb_stability | Im(1/Y) over ω of the tank's differential mode at 1 GHz against the same from the model's admittance matrix, tap grounded | 5% |
