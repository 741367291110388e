# Tank and combiner

## Design

The `combiner` cell sums the currents of both VGAs and drives the stated load, 100 ohm differential. The twelve cascode collectors of the six units on each side meet at the tank node, tankp and tankn. The tank spiral L0 is an inductor3 between the two nodes with its centre tap on VCC, so the collectors sit at VCC and the tap carries the VGA current. An rppd across the tank sets its impedance. Two MIM capacitors C0 couple the tank to the bases of a degenerated npn13G2 pair, whose bias comes through two rppd feeds from base_bias. A cascode pair carries the current to the collectors, each cascode base taking cascode_bias through an rppd stopper that damps the common mode (design review T3 and T8), where the load spiral L1, a second inductor3 with its tap on VCC, and two series MIM capacitors C1 form an L-section that raises the 50 ohm of each load side to `combiner.collector_ohm` at the collector. The pair's tail is an sg13_lv_nmos leg on tail_bias. The base_bias, tail_bias and cascode_bias nodes each carry a MIM bypass inside the cell, and cascode_bias carries the unit's RC damper as well.

The cell holds no ideal element. Until the bias block exists, the benches feed base_bias, tail_bias and cascode_bias from bench-only sources.

## Ports

| port | direction | function |
|---|---|---|
| tankp, tankn | input | the tank node, where the collectors of both VGAs meet |
| outp, outn | output | the load, 50 ohm per side to AC ground through C1 |
| vcc | supply | the centre taps of L0 and L1 |
| cascode_bias | input | cascode bases through the stoppers, at the select-on level |
| base_bias | input | pair bases, through the rppd feeds |
| tail_bias | input | gate of the tail leg |
| vss | supply | ground and substrate |

## Sizing

`altbeam/blocks/combiner.py` is sizing step 4, the `[combiner]` table of the design file and the `combiner` section of `sizes.json`. Its steps follow.

1. The tail leg takes `combiner.tail_current_ma` at 27 C and the units' PTAT factor at each corner. The emitter count follows the unit's rule, at most half the peak-fT current per finger at the largest corner current, which gives two fingers. The degeneration, feed and stopper resistors are rppd at their design-file values.
2. One ngspice AC run of the pair with its cascodes at each corner (`combiner_ac_*`) gives the transconductance to the collectors, the input admittance per base and the output admittance per collector. The base bias comes from a replica leg that puts the tail at the unit's tail_vds_v.
3. C0 is `combiner.coupling_ratio` times the typical input capacitance.
4. The node capacitance per side is the output capacitance of six unit outputs from the unit's AC runs, plus what the extraction adds to each output (`combiner.collector_wiring_ff` and `collector_wiring_us`, from the node capacitance that `vga_tb_states` measures) and the cell's own wiring (`combiner.tank_wiring_ff`). L0 is sized on the whole node, w0 = [L0·(Cp + C0·Cin/(C0 + Cin))]^-1/2 per side, with the inductance centred so that the resonances at slow_hot and fast_cold lie equally far either side of f0. The spiral's own capacitance joins Cp, so the pick repeats until two picks lie within one diameter step. The sizing records the series-loading form w0 = (L0·C0)^-1/2·(1 + C0/Cin)^1/2, the case Cp = 0, beside it.
5. L1 and C1 form the L-section. C1 = 1/(ω0·Q·50 ohm) with Q = (collector_ohm/50 − 1)^1/2, and L1 resonates the collector capacitance, the cell's wiring there and the parallel equivalent of C1 at f0.
6. The shunt across the tank is solved so that the tank swings `combiner.tank_swing_v` peak per side at fast_cold in the plan below. It follows the rppd spread, so it loads the tank more at fast_cold and less at slow_hot, which narrows the gain spread of the corners.

Each inductor3 is a two-turn spiral of `combiner.tank_spiral` and `combiner.load_spiral`. The kit's PCell draws odd turn counts with the outer turn hanging from the tap, and the kit's LVS deck misreads three turns, as "Spiral model" and "Spiral extraction" describe.

## Plan

The plan chains the stages from the 100 ohm source to the load at the plan's input, `combiner.input_dbm` (−15 dBm, the specification's compression row), at code 0. The input match is not built yet. It stands in the table as a stage whose gain is the mismatch loss it gives back, 10·log10(1/(1 − |Γ|²)) for a lossless section, and less for an L-section whose series element is a spiral of Q `combiner.match_quality` (6). The table takes the lossless figure for the swing and the spiral's figure for the gain, so that each is the worse case. The QAF stage is the drawn QAF's nodal model at the corner, the VGA stage is three unit transconductances into the tank impedance, the tank stage is the C0 divider into the base, the combiner stage is the pair's transconductance into the collector impedance, and the load stage is the C1 divider into 50 ohm. The mean gain adds the weight set's mean over the 16 codes to the code-0 gain, +0.10 dB.

The plan refuses a mean gain at slow_hot below `combiner.gain_margin_db` (2 dB) and a tank swing at fast_cold over `unit.output_swing_v` (0.3 V), the budget of the unit's headroom rows.

Each stage's load is its swing over what it takes. For the two pairs that is the peak input at which a degenerated pair's fundamental has fallen by 1 dB, from the pair's law v = VT·ln((I + i)/(I − i)) + R·i. For the tank and the collectors it is the swing budget. The stage with the largest load compresses first.

The tables below are from `make size` at commit 0f8ec30, `sizes.json` sections `combiner.plan` and `combiner.power`. Swing is peak per side at the stage's output.

| stage | typical gain (dB) | typical swing (mV) | slow_hot gain (dB) | slow_hot swing (mV) | fast_cold gain (dB) | fast_cold swing (mV) |
|---|---|---|---|---|---|---|
| source | 0 | 39.8 | 0 | 39.8 | 0 | 39.8 |
| input, 100 ohm into the QAF | −13.22 | 8.7 | −12.90 | 9.0 | −13.55 | 8.4 |
| match | +2.41 | 14.0 | +2.33 | 14.3 | +2.49 | 13.7 |
| QAF | +3.48 | 21.0 | +2.96 | 20.2 | +4.08 | 22.0 |
| VGA into the tank | +20.73 | 228.1 | +18.93 | 178.3 | +22.12 | 280.4 |
| tank, C0 into the base | −3.62 | 150.4 | −3.81 | 114.9 | −3.42 | 189.2 |
| combiner, to the collector | +5.70 | 290.1 | +3.84 | 178.8 | +7.52 | 449.5 |
| load, C1 into 50 ohm | −7.77 | 118.6 | −7.10 | 78.9 | −8.53 | 168.3 |
| gain at code 0 | 7.73 | | 4.24 | | 10.72 | |
| mean gain over the codes | 7.83 | | 4.34 | | 10.82 | |

The match gives back 4.18, 4.04 and 4.31 dB lossless and 2.41, 2.33 and 2.49 dB with the spiral, on a QAF input of 12.0 + j2.4, 12.5 + j2.6 and 11.5 + j2.1 ohm. The swing columns take the lossless match, so their levels lie above the gain columns' by the difference.

| corner | VGA pair | tank | combiner pair | collectors | first to compress |
|---|---|---|---|---|---|
| typical | 0.59 | 0.76 | 0.91 | 0.97 | collectors |
| slow_hot | 0.50 | 0.59 | 0.65 | 0.60 | combiner pair |
| fast_cold | 0.76 | 0.93 | 1.33 | 1.50 | collectors |

At −15 dBm no stage is past its limit at typical and slow_hot. At fast_cold the collectors swing 450 mV per side, past the 0.3 V budget, and the combiner pair sits past its 1 dB point. The gain spreads by 6.5 dB between slow_hot and fast_cold, and the 2 dB margin at slow_hot leaves no room to take that out of fast_cold alone, so the plan does not reach the input compression row, a stretch row, at fast_cold.

### Power

The plan counts the six units of both VGAs at their tail current with the gain trim at full scale (`combiner.trim_share`, +15% of the VGA current), the combiner at its tail current, and `combiner.bias_allowance_mw` (2 mW) for the references, rails, drivers and decoder, which the bias block will replace with its own table. The currents take the PTAT factor of each corner. The fast_hot_high crossing (ff, every passive and the HBT at bcs, 2.625 V, 85 C) takes the factor of an rppd run there.

| corner | factor | units (mW) | trim (mW) | combiner (mW) | bias (mW) | total (mW) | margin to 40 mW |
|---|---|---|---|---|---|---|---|
| typical | 1.000 | 16.51 | 2.48 | 6.25 | 2.0 | 27.24 | 12.76 |
| slow_hot | 1.077 | 16.89 | 2.53 | 6.40 | 2.0 | 27.82 | 12.18 |
| fast_cold | 0.867 | 15.03 | 2.26 | 5.69 | 2.0 | 24.98 | 15.03 |
| fast_hot_high | 1.310 | 22.71 | 3.41 | 8.60 | 2.0 | 36.71 | 3.29 |

The power row holds at every corner and at the crossing. The unit current therefore stays at the unit sizing's 0.55 mA per device. The plan review's finding N5 counted twelve units where the shifter has six, two VGAs of three, and `vga_tb_states` reads 16.2 mW for them at typical ("VGAs and decoder", section "Results").

### Sized values

| item | value |
|---|---|
| tank spiral L0 | inductor3, w 5 um, s 2.1 um, d 81.78 um, 2 turns, 684.8 pH differential, Q 10.4 at f0 |
| spiral's own capacitance per side | 12.3 fF |
| node per side at typical | 110.3 fF and 553 uS, the units with their extraction figures and 23.2 fF of the cell's wiring |
| resonance on the whole node | 23.998, 23.584 and 24.414 GHz at typical, slow_hot and fast_cold |
| series-loading form, Cp = 0 | 112.6, 105.2 and 121.6 GHz |
| tank shunt | rppd 0.62 by 8 um, 3404 ohm |
| C0 | 3.36 um square, 17.5 fF, twice the pair's input capacitance at typical (8.76 fF) |
| pair | two npn13G2 of two emitters, 2.49 mA tail at typical, 8.32 mS to the collectors |
| degeneration | rppd 2.49 by 0.5 um, 80 ohm |
| cascode stoppers | rppd 1.99 by 0.5 um, 100 ohm |
| base feeds | rppd 0.54 by 4 um, 2014 ohm |
| tail leg | sg13_lv_nmos of 62 fingers of 2 um at 0.3 um |
| load spiral L1 | inductor3, w 5 um, s 2.1 um, d 115.23 um, 2 turns, 1025.2 pH differential, Q 10.9 at f0 |
| C1 | 6.24 um square, 59.4 fF, for 300 ohm at the collector |

The series-loading form lies far above f0 because Cp, 122.6 fF with the spiral's own against 5.8 fF of series branch at typical, dominates the node.

## Layout

`altbeam/layout/combiner.py` draws the cell with the kit's SG13_dev PCells. The tank spiral stands at the bottom with its leads up and the load spiral at the top with its leads down, and the circuit lies in the channel between them. The centre line carries, from the bottom, the tail leg, the tank shunt, the tail, base and cascode bypass capacitors, and the damper with its capacitor. Their bottom plates join on one Metal5 column on vss. One half of the rest is drawn once and placed with its mirror image, so the two halves cannot differ. In each half the pair and its cascode stand in one column, with the coupling capacitor under the pair and the load capacitor over the cascode, and the base feed stands outside them. The tank and output rows run on TopMetal2 to the ports at the side edges. A closed ptap1 ring on vss surrounds the cell.

Each cascode's stopper lies across the cascode's base route, between the base and the cascode_bias stack beside the cascode bypass, so that cascode_p and cascode_n are no more than a Metal1 bar and the stopper's outer pad. The script fails where the stopper would come closer than Sal.b to the degeneration below it. The cascode's collector climbs on Metal1 to the device's top edge before its stack to TopMetal2 starts, which keeps the metal of the collector off the emitter's Metal2.

A label without a pin names each MIM's inner net, so that the extraction keeps the schematic's name and the stability bench finds the capacitor's branch inductance by it, and the nets that the gain bench probes. These names make no ports. Where one schematic npn13G2 alone fits the nets of an extracted one, the extraction gives it the schematic's instance name, so that the gain bench's Vce readings name XQ1 to XQ4 as the schematic does.

| net | labelled on | capacitor |
|---|---|---|
| damp | Metal1 of the damper's upper pad | C6's top plate |
| base_p, base_n | Metal1 between the coupling capacitor's stack and the pair's base | C1's and C2's bottom plates |
| collector_p, collector_n | TopMetal2 of the collector riser | C7's and C8's top plates |
| emitter_p, emitter_n | Metal2 from the pair's emitter to the degeneration | none, the gain bench's probe |
| bottom_p, bottom_n | Metal2 from the pair's collector to the cascode's emitter | none, the gain bench's probe |
| tail | Metal2 of the tail riser in the p half | none, the gain bench's probe |

The drawn k24 cell measures 204.73 × 477.79 um. `signoff run signoff/phase_shifter.toml -D design=k24 -v` at commit 0f8ec30 reports combiner.area_um2 = 97,818 and combiner.wiring_fF = 223.95 and passes drc, lvs (23 devices and 9 ports, through the kit's KLayout deck) and pex. An extraction of the layout before the stoppers went to 100 ohm put 0.51 fF between collector and emitter of each cascode and 0.49 fF across each pair device.

`combiner.tank_wiring_ff` and `combiner.load_wiring_ff` are the cell's wiring per side from `python3 -m altbeam.wiring build/k24/extracted/combiner.spice --cell combiner --sides`. The sizing adds them to the node capacitances, so the cell is sized, drawn and extracted again until they settle, and the design file names the rounds. `tests/test_wiring.py` fails when the design file and the current extraction differ by more than 0.1 fF.

## Extraction

The cell holds two inductor3, so signoff takes the project's own extraction, `build/k24/extracted/combiner.spice`, as "Spiral extraction" describes. The extraction keeps the names of the labelled inner nets and gives each npn13G2 its schematic name, and `make` writes it with `--parasitics c`.

## Benches

"Combiner benches" describes the three benches, their bias and their post scripts. The rows below are the cell's own, and each held at every corner in `signoff run signoff/phase_shifter.toml -D design=k24 -v` at commit 0f8ec30.

| row | limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| combiner_tank_centre (%) | ≤ 3, typical only | 0.50 | | |
| combiner_tank_prediction (%) | −3 to 3 | −0.82 | −0.79 | −0.87 |
| combiner_tank_impedance (ratio) | 0.8 to 1.25 | 1.023 | 1.000 | 1.044 |
| combiner_gain_prediction (dB) | −1.5 to 1.5 | −0.87 | −0.73 | −1.07 |
| combiner_vce_largest (V) | ≤ 1.3 | 1.154 | 1.129 | 1.189 |
| combiner_vce_least (V) | ≥ 0.6 | 0.947 | 0.840 | 1.051 |
| combiner_stability (uS) | ≥ 0 | 0.123 | 0.148 | 0.100 |
| combiner_stability_double (uS) | ≥ 0 | 0.123 | 0.148 | 0.100 |

The tank peaks at 23.88 GHz at typical, 0.5% below f0, and at 23.46 and 24.30 GHz at slow_hot and fast_cold, each within 0.9% of the sizing's prediction at its corner. The gain from the tank to the load reads 0.73 to 1.07 dB below the plan's figure at every corner. The bench's tank carries 117.8 fF per side at typical beside its spiral, against the plan's 116.1 fF of units, the cell's wiring and the series branch.

## Faults

`tests/faults/l0_topvia2_removed.patch`, a deliberate test bug that a [[fault]] entry of `signoff/phase_shifter.toml` applies to a copy, removes every TopVia2 cut at the tank spiral's centre tap, so that the tap's pin floats. In the signoff run above the faults check passed: lvs caught it, with the layout's inductor3 on a net of its own at LC where the schematic has vcc. The layout tests check that every L0 terminal meets its route through TopVia2 cuts alone.

## Limits

- The plan's tank swing and gain rest on the unit's AC runs and the extraction figures of the design file, at code 0. The states bench of the whole shifter comes with the top cell.
- The plan does not reach the input compression row at fast_cold (section "Plan").
- The stability bench's branch and feed inductances are estimates of assumed routes, not of the drawn ones ("Combiner benches").
- The benches bias the cell from bench-only sources until the bias block exists.
