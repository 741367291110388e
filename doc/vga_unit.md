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

`python3 -m altbeam size designs/k24.toml` sizes the cell in these steps, each from an ngspice run that it records in `build/k24/sizes.json`.

1. The collector current per input device is gm·VT at 27 C, from the design's transconductance.
2. The PTAT bias scales that current with absolute temperature over the rppd value. Runs of an rppd at the three corners give the scale factor at each.
3. A sweep of fT against collector current for one finger at typical finds the peak-fT current. One emitter finger is used unless the largest corner current passes half of it.
4. fT at slow_hot, at the scaled current, must exceed 8·f0.
5. The tail leg takes the fewest fingers whose saturation voltage at slow_hot, at the scaled tail current, stays at or below 0.25 V. The base bias holds the tail Vds at 0.30 V at every corner, because it sits one replica diode drop above that voltage.
6. Each bypass capacitor is the square cap_cmim whose reactance at f0 is 15 ohm, from a two-point fit of the kit's area and edge capacitance.
7. One AC run of the rendered cell in the positive state records the transconductance, the input capacitance of each base and the output capacitance per collector at f0.

## Results
