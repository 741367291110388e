# Base-bias feeds

## Design

The `base_feed` cell carries the VGA base bias from a decoupled bias node to the two QAF inputs through two rppd feeds. The spirals of the QAF carry it on to the four outputs and the twelve bases. The bias node comes from the `unit_base` output of the bias cell.

The feeds are also the common-mode termination of the input. A differential pair driven in common mode is an emitter follower into its tail capacitance, so the bases of each unit show negative common-mode conductance over tens of GHz, and in common mode the QAF ties all twelve bases to its inputs ("Design review table", section "Unit cell repairs", row L6). Only the network that drives the bases can hold that loop. The two feeds in parallel give the tied inputs a conductance of 2/R to the decoupled node, which is an AC ground.

| element | value at typical | drawn as |
|---|---|---|
| decoupling (XC1) | 4.00 pF | cap_cmim 51.59 × 51.59 um |
| feeds (XR1, XR2) | 175.1 ohm each | rppd 3.36 × 2.0 um |

## Ports

| port | direction | description |
|---|---|---|
| bias | in | base bias from the bias cell, decoupled to vss inside the cell |
| inp, inn | out | the two QAF inputs, each fed through one rppd |
| vss | supply | bottom plate of the decoupling and the substrate of each rppd |

## Sizing

`python3 -m altbeam size designs/k24.toml`, which `make` runs, sizes the feeds after the QAF from the `[feeds]` section of the design file and records them under `feeds` in `build/k24/sizes.json`. The code labels these steps by their names.

1. Worst loaded figure. The keys `feeds.loaded_schematic_us` and `feeds.loaded_extracted_us` hold the least common-mode conductance of the loaded QAF at its tied inputs with the feeds left out, over 1 to 300 GHz, the three corners and the unit branch inductance once and twice. They are the least of `loaded_common_mode_us` and `loaded_common_mode_double_us` that `python3 -m altbeam.checks.stability --cell qaf --corner CORNER` prints, with `--schematic` for the schematic netlists. The sizing takes the more negative of the two. The schematic is the worse by about five times.
2. Feed resistors. Both feeds in parallel must give at least `feeds.margin` times that figure, so each feed may be at most 2/(margin·|G|). ngspice gives the rppd value against width at `feeds.resistor_length_um` at typical, slow_hot and fast_cold, and the sizing takes the narrowest width on the 10 nm grid whose value stays at or below that limit at every corner. slow_hot, with the highest rppd value, sets the width. A corner that falls short of the margin stops the sizing.
3. Differential loss at f0. In differential drive the two feeds stand in series across the inputs, a conductance of 1/(2R) beside the real part of the QAF's input admittance. The loss is 10·log10(1 + G_feeds/G_QAF), with the input admittance of the QAF's prediction network at f0 at each corner. It must stay below `feeds.loss_most_db`.
4. Base-bias drop at slow_hot. Each QAF input reaches two outputs through a spiral, so each feed carries the base current of six bases. The sizing run `feeds_base_current` reads the base current of one npn13G2 at the unit's design collector current scaled by the PTAT factor of slow_hot, and the drop is six times that current through the feed's slow_hot value.
5. Decoupling. One cap_cmim of `feeds.decoupling_pf`.

The sizing of k24 gives these figures.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| feed resistance (ohm) | 175.1 | 191.3 | 159.6 |
| common-mode conductance of both feeds (mS) | 11.42 | 10.46 | 12.53 |
| over the worst loaded figure | 2.19 | 2.01 | 2.40 |
| differential loss at f0 (dB) | 0.152 | 0.145 | 0.159 |

The worst loaded figure is −5214.31 uS, on the schematic netlists at fast_cold with twice the branch inductance. The prediction network puts the QAF input at 12.0 + j2.4 ohm at typical. The base current at slow_hot is 2.14 uA per base, and the base bias falls by 2.46 mV across a feed.

## Benches

### QAF inputs

`qaf_tb_stability` (xschem testbench and control script) loads the QAF with six biased vga_unit cells in the positive state, with the feeds at its inputs and their bias node held by the bench's replica base bias. AC current sources drive the inputs, so the feeds are their only termination. A zero-volt source in each QAF input pin reads the current into the QAF alone. `python3 -m altbeam.checks.stability --cell qaf` copies the unit netlist with an inductor in series with each of its cap_cmim, as the unit's own stability bench does, and runs the bench at branch scale 1 and 2. The QAF's own capacitors carry signal and take no branch. Under signoff the bench `qaf_stability` runs the same command on the extracted QAF and units.

| figure | meaning |
|---|---|
| least_differential_us, least_differential_double_us | least real part of the differential admittance into the inputs, feeds included, branch scale 1 and 2 |
| least_common_mode_us, least_common_mode_double_us | least real part of the common-mode admittance into the tied inputs, feeds included, rows `qaf_input_common_mode` and `qaf_input_common_mode_double` |
| loaded_common_mode_us, loaded_common_mode_double_us | the same for the current into the QAF pins alone, the loaded figure of the sizing |

### Unit bases

`vga_unit_tb_common_mode` is the same network with its own control script. It drives a common-mode current into the I bases and then into the Q bases, with the QAF inputs held by the feeds alone, and reads the whole admittance there. At a pair of bases that is the unit's own admittance with its source as it sits, the QAF with the feeds behind it and the other units on it. `input_common_mode_us` and `input_common_mode_double_us` are the lesser of the I and Q figures. `python3 -m altbeam.checks.stability --cell vga_unit` runs this bench after `vga_unit_tb_stability` and prints the unit's own input common mode beside it as `input_own_common_mode_us` and `input_own_common_mode_double_us`. The signoff bench `stability` takes the extracted QAF for it.

This bench holds the units in the positive state. In the unit's own bench of the same signoff runs the input common mode of the dump state lies at most 2.2% above that of the positive state, and the negative state lies within 0.4% of it.

### Bias port

The row `base_feed_stability` holds the cell's own port. The bias cell's stability bench `bias_tb_stability` drives `unit_base` with an AC current and reads the current into the bias port of the feeds beside that into the bias cell, with the feeds on the QAF inputs and the QAF loaded by six biased units in the positive state, as `qaf_tb_stability` loads it. The decoupling takes an inductor of `stability.decoupling_branch_ph` in series. That value is a planning estimate made as the combiner's are, from Grover's bar formula for 30 um of TopMetal1 2 um wide and the plate and skin terms of the kit's cap_rfcmim card for the decoupling's side. The check prints the least real part from 1 to 300 GHz as `feed_conductance_us` ("Bias", section "Headroom and stability rows"). The cell has no npn13G2, so it carries no Vce row.

The schematic figures come from `signoff sim signoff/phase_shifter.toml bias_stability --corner typical,slow_hot,fast_cold --schematic`, and those with the extracted QAF, units and combiner from plain runs of `python3 -m altbeam.checks.stability --cell bias --corner CORNER`. Each least value lies at 1 GHz.

| feed_conductance_us (uS) | typical | slow_hot | fast_cold |
|---|---|---|---|
| schematic | 64.13 | 91.21 | 48.72 |
| extracted loads | 264.0 | 314.7 | 227.4 |

The loaded QAF behind the feeds reads negative in common mode, but the real part at the bias port stays positive at every corner on both netlists.

### Figures

The extracted figures come from `signoff sim signoff/phase_shifter.toml qaf_stability stability --corner typical,slow_hot,fast_cold`, and the schematic ones from the same command with `--schematic`. Every row holds at every corner on both.

| figure (uS) | netlists | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| least_common_mode_us | extracted | 10794 | 9420.5 | 12331 |
| least_common_mode_double_us | extracted | 10800 | 9425.0 | 12331 |
| least_common_mode_us | schematic | 6314.7 | 5845.7 | 7426.6 |
| least_common_mode_double_us | schematic | 6226.8 | 5803.6 | 7316.3 |
| input_common_mode_us | extracted | 5573.1 | 5210.0 | 6233.8 |
| input_common_mode_double_us | extracted | 5580.7 | 5212.5 | 6244.2 |
| input_common_mode_us | schematic | 4222.1 | 3935.1 | 5062.5 |
| input_common_mode_double_us | schematic | 4091.7 | 3870.6 | 4894.6 |
| least_differential_us | extracted | 3774.7 | 3834.2 | 3824.3 |
| least_differential_us | schematic | 3717.6 | 3770.1 | 3774.4 |
| loaded_common_mode_us | extracted | −631.61 | −1038.8 | −199.21 |
| loaded_common_mode_double_us | extracted | −625.78 | −1034.3 | −198.81 |
| loaded_common_mode_us | schematic | −5111.4 | −4613.8 | −5104.0 |
| loaded_common_mode_double_us | schematic | −5199.4 | −4655.9 | −5214.3 |
| input_own_common_mode_us | extracted | −738.94 | −663.81 | −767.25 |
| input_own_common_mode_double_us | extracted | −748.27 | −672.50 | −775.75 |

In plain runs on the extracted netlists, `qaf_tb_stability` took 17 to 23 s per corner, and `vga_unit_tb_common_mode` added 16 to 21 s per corner to the unit's own bench. On the schematic netlists it added under 2 s.

## Common-mode kick

`make common-mode-kick` runs `qaf_tb_kick` at fast_cold and slow_hot on the extracted QAF and units, with the schematic netlists of the bias cell and the feeds. It runs outside CI and `make test`, and took 2 min 19 s for both corners. The bias cell gives every tail gate its current through its rppd feed into the cell's own tail bypass, and its `unit_base` output feeds the decoupled node. No servo drives a tail gate here, since the servo of the AC benches has a right-half-plane pole and runs away in a transient. The source is a transformer centre tap, two 1 nH halves at k = 0.999 across the inputs, the tap returned through 0.5 or 2 nH, 5 ohm and a 1 nF DC block to vss. The DC block lets the feeds keep setting the base bias. At 20 ps a 10 ps pulse of 0.1 mA enters each input. The transient runs 1 ns at steps of at most 0.5 ps, and the envelope is half the swing of (v(inp) + v(inn))/2 from 40 to 240 ps and from 820 to 1020 ps. The post script `python3 -m altbeam.checks.kick LOG` prints the late envelope over the early one for each tap. It fails where a ratio reaches 1, where the early envelope is not positive, and on a log with a figure missing or unreadable.

| corner | 0.5 nH at the tap | 2 nH at the tap |
|---|---|---|
| fast_cold | 3.68e−6 | 5.72e−6 |
| slow_hot | 5.56e−6 | 3.96e−7 |

A scratch run outside the repository took the same deck with each feed at 1 Gohm and the tap returned to the bias node through an ideal voltage copy in place of the DC block. There the ratios were 0.051 and 0.49 at slow_hot and 0.020 and 0.41 at fast_cold for 0.5 and 2 nH, so the bench resolves a slow decay where the termination is missing.

## Tests

`tests/test_feeds.py` holds the feed sizing. The sizing takes the worse of the schematic and extracted figures in both orders, feeds 0.1% past the margin at one corner fail, and a garbled figure, in the sizing or in the design file, fails. The loss of 198 ohm feeds across a real 12 ohm input is held to the hand figure of 0.1297 dB. The schematic figure of the design file is held within 1% to three schematic runs of `qaf_tb_stability`. The bias drop is held within 20% to the operating point of `qaf_tb_stability` at slow_hot on the schematic netlists, whose reference currents follow absolute temperature and run about 11% above the sizing's PTAT current there.

`tests/test_qaf_bench.py` runs `qaf_tb_stability` with stand-in units of ±2 kohm from each base to vss and holds the loaded figure to the conductance of twelve bases and the figure with the feeds to that plus 2/R, within 5%. `tests/test_stability.py` holds `vga_unit_tb_common_mode` at 1 GHz with the same stand-ins to a hand calculation of the bases, the feeds and the two R_I within 2%, checks that its control script takes the lesser of the I and Q figures in either order, and that the branches go into the named cells alone. `tests/test_kick.py` holds the kick's post script to hand-made logs. `tests/test_bias_rows.py` holds `feed_conductance_us` to hand-made data files, and reads a stand-in feed resistor of 4 kohm through the bias cell's stability bench.

## Limits

The QAF and unit stability benches hold the bias node at an ideal source, so neither the output impedance of the bias cell nor the branch inductance of the decoupling enters their rows. The kick bench has the bias cell and no branch inductance. Only `bias_tb_stability` has both.

The QAF inputs carry only the feeds in the stability benches. The input network with its AC coupling and match is not built.

The cell has no layout, and its figures come from its schematic netlist. Signoff lists it without a layout, so it judges `base_feed_stability` on the schematic as the item `base_feed_stability/schematic`, and the row stands on the pending list until the layout exists.
