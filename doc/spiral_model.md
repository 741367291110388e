# Spiral model

## Design

The kit ships the inductor2 PCell but no simulation model for it. `models/inductor2.lib` defines the subcircuit `inductor2 p m bn` with the PCell's own parameters: the trace width `w`, the space `s`, the inner diameter `d` (the PCell's "distance in the center of the inductor") and the number of turns `nr_r`. Lengths are in metres, as in the kit's xschem symbol, and KLayout's LVS deck extracts the same four values from the drawn shapes. One instance line therefore serves the schematic, the extracted netlist and LVS. Every element value is a `.param` expression of the four parameters inside the subcircuit.

The skin branch sits at the design's f0. The subcircuit reads it from the parameter `inductor2_skin_frequency`, which `build/NAME/bench_params.spice` sets from `design.f0_ghz` for the benches and the QAF sizing sets in its own network runs. A deck that leaves it undefined fails.

The model is a single pi section.

| element | nodes | what it stands for |
|---|---|---|
| R1 | p, a | resistance of the turns, the leads and the TopVia2 arrays at DC |
| L1 | a, b | inductance at f0 less the part that the skin branch shows |
| R2, L2 in parallel | b, m | skin branch, which brings the series resistance to its skin-effect value at f0 |
| C1 | p, m | capacitance between turns, at the crossings and between the leads |
| C2, C3 | p, sp and m, sm | oxide capacitance from each end to its substrate node |
| R3 with C4, R4 with C5 | sp, bn and sm, bn | substrate resistance and capacitance under each half |

The Python module `altbeam.spiral` computes the same elements with the same formulas and constants and gives the network's admittance for nodal solves. `tests/test_spiral.py` runs an ngspice AC analysis of the `.lib` at 24 GHz, with the skin branch there, for one, two and three turns and holds Y11 and Y21 to the module's within 1%. It holds every constant of the `.lib` to the module's, and it runs the `.lib` with its skin branch at 60 GHz to show that it takes the frequency from the deck.

| function | returns |
|---|---|
| `Geometry(width_um, space_um, diameter_um, turns)` | a checked geometry, or SpiralError for anything the PCell would not draw as given |
| `inductance(geometry)` | L in H, the current sheet with its thickness term plus the feed pair |
| `elements(geometry, frequency)` | the eight element values, with the skin branch set at frequency, the design's f0 |
| `resistance(geometry, frequency)` | series resistance with the skin effect at a frequency |
| `admittance(geometry, frequency, skin_frequency)` | 2 by 2 complex admittance matrix of p and m with bn grounded at frequency, as a numpy array, with the skin branch at skin_frequency |
| `quality(geometry, frequency, skin_frequency)` | Im(1/Y11)/Re(1/Y11), Q seen from one port with the other grounded, with the skin branch at skin_frequency |
| `pick(target_h, width_um, space_um, turns)` | the Geometry on the PCell's 10 nm diameter grid whose L lies nearest the target |
| `least_diameter(width_um, space_um, turns)` | the PCell's least inner diameter, in um |

`pick` bisects the 10 nm grid between the least diameter, rounded up to the grid, and 300 um in at most 16 steps, which close any bracket of that span. A target below the inductance of the first or above that of the last is a SpiralError, and so is a garbled argument.

`python3 -m altbeam spiral --width-um W --space-um S --turns N --f0-ghz F` with `--diameter-um D` or `--target-ph L` prints the elements, L and Q of one spiral, with the skin branch at F. It reads Q at F, or at `--frequency-ghz` where that is given.

## What the PCell draws

Each turn is a regular octagon of trace width w, the innermost with inner diameter d between opposite sides. Every further turn steps out by w plus the space, and the PCell widens that space by 10 nm. The outermost turn starts 30 um above the pins. Two parallel leads of width w run from 1 um below the pins to the bottom of the innermost turn, with a pitch of w + s for one or two turns. They are TopMetal2 for one turn. For more turns they are TopMetal1 and pass under the outer turns, and each crossing has a TopMetal1 underpass. The PCell puts a square array of TopVia2 cuts at each end of a lead and of an underpass, with (w/um + 0.06)/1.96 cuts a side, rounded down.

The PCell raises a d below its least value, inductor_minD of the PCell library, to that value, while its label keeps the d that was asked for. The model takes d as drawn, so `Geometry` refuses a smaller d. The least value is 14.76 um at w 2 um, s 2.1 um and one turn, which the PCell draws. Its declared Dmin parameter says 15.48 um. At w 5 um and s 2.1 um the least diameter is 29.25 um for one turn and 50.585 um for two. `test_least_diameter_is_what_the_pcell_draws_for_a_smaller_d` draws the PCell with d = 1 um and finds these values in the drawing.

## Equations

Below, n is nr_r, s' = s + 10 nm, d_out = d + 2nw + 2(n−1)s', d_avg = (d + d_out)/2, ρ = (d_out − d)/(d_out + d), and ℓ = 8·tan(π/8)·n·d_avg, the length of the turns along their centre line.

### Inductance

The current sheet of an octagonal spiral (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances") is

L_sheet = μ0·n²·d_avg·c1/2·[ln(c2/ρ) + c3·ρ + c4·ρ²], with c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19.

The sheet has no thickness, and TopMetal2 is 3 um thick on traces of 5 um. Greenhouse's self-inductance of a bar of width w and thickness t ("Design of planar rectangular microelectronic inductors") holds ln(1 + t/w) less per unit length, in units of μ0/2π, than that of a tape of width w, so the model adds

L_thick = −μ0/(2π)·ℓ·ln(1 + t2/w).

Without this term, the sheet_ph and feed_ph lines of `python3 -m altbeam spiral` read 11 to 16% above the Greenhouse sums of the section below. With it the difference is 1.1 to 2.3%.

The feed pair is two bars of length ℓf = 31 um + (n−1)(w + s) + w/2, thickness tf (TopMetal2 for one turn, TopMetal1 otherwise) and pitch p, with opposite currents. With the geometric mean distance g of two equal bars side by side, ln g = ln p − Σ (w/p)^(2k)/a_k for a = 12, 60, 168, 360, 660,

L_bar = μ0/(2π)·ℓf·[ln(2ℓf/(w + tf)) + 0.50049 + (w + tf)/(3ℓf)]

M = μ0/(2π)·ℓf·[ln(ℓf/g + √(1 + ℓf²/g²)) − √(1 + g²/ℓf²) + g/ℓf]

L_feed = 2·(L_bar − M), and L = L_sheet + L_thick + L_feed.

### Resistance

The turns are TopMetal2 with sheet resistance Rs2, the leads have Rs_f of their metal, and k = floor((w/um + 0.06)/1.96) is the cut count of one side of a TopVia2 array.

R_dc = Rs2·ℓ/w + Rs_f·2ℓf/w + R_via, with R_via = 0 for one turn and 2n·R_TV2/k² otherwise.

The skin effect follows Yue and Wong ("Physical modeling of spiral inductors on silicon"), which puts the current in one skin depth δ under the face of the trace. For a metal of thickness t and sheet resistance Rs, δ = √(Rs·t/(π·f0·μ0)) and the resistance rises by F = (t/δ)/(1 − e^(−t/δ)).

R(f0) = Rs2·ℓ/w·F2 + Rs_f·2ℓf/w·F_f + R_via

The skin branch R2 parallel to L2 has its corner at f0. R2 = 2·(R(f0) − R_dc), L2 = R2/ω0 and L1 = L − R2/(2ω0), so that the series branch is R(f0) + jω0·L at f0 and R_dc at DC.

### Capacitance

Neighbouring turns and the crossings sit about 1/n of the port voltage apart, and the leads the whole of it. C1 is their stored energy referred to the ports.

C1 = [C_A·3(n−1)w² + ε0·εox·t2·ℓ_gap/s']/n² + ε0·εox·tf·ℓf/(p − w)

C_A is the TopMetal2 to TopMetal1 area capacitance. 3(n−1)w² is the overlap of the two leads with the turns above them and of each underpass with its crossing, and ℓ_gap = 8·tan(π/8)·[(n−1)(d − s') + n(n−1)(w + s')] the length of the gaps between turns. The side terms are parallel plates without fringe.

Each end carries half the oxide capacitance of the traces over the silicon, with the leads at the height of their own metal.

C2 = C3 = ε0·εox·w·(ℓ/h2 + 2ℓf/hf)/2

The substrate under the spiral is a disk of diameter D = √(8(√2 − 1)/π)·d_out, the area of the outer octagon, on a half-space of resistivity ρsi. The disk's spreading resistance is ρsi/(2D), and its capacitance is ε0·εsi·ρsi divided by that resistance. Each half takes twice the resistance and half the capacitance.

R3 = R4 = ρsi/D, C4 = C5 = ε0·εsi·D

## Constants

The process figures are the targets of the kit's "SG13G2 Process Specification", Rev. 1.2. The model has no process corners.

| quantity | value | source |
|---|---|---|
| TopMetal2 thickness t2 | 3.0 um | section 2.16, TTM2 |
| TopMetal1 thickness t1 | 2.0 um | section 2.16, TTM1 |
| TopMetal2 sheet resistance Rs2 | 11 mohm | section 2.13, RSTM2 |
| TopMetal1 sheet resistance Rs1 | 18 mohm | section 2.13, RSTM1 |
| TopVia2 resistance R_TV2 | 1.1 ohm per cut | section 2.14, RTV2 |
| TopMetal2 to TopMetal1 area capacitance C_A | 13 aF/um² | section 2.17, CATOPMET2 |
| oxide relative permittivity εox | 4.1 | section 1.1, figure 1.1.1 |
| bottom of TopMetal1 above the silicon, h1 | 6.43 um | section 2.16, TSTI + TILD0 + TMET1 + TILD1 to TILD4 + TMET2 to TMET5 + TILDTM1 |
| bottom of TopMetal2 above the silicon, h2 | 11.23 um | h1 + TTM1 + TILTM2 (2.8 um), section 2.16 |
| substrate resistivity ρsi | 50 ohm·cm | section 2.13, RSBLK |
| silicon relative permittivity εsi | 11.9 | physical constant, not in the kit |
| f0 of the skin branch | `design.f0_ghz` | the design file, through `inductor2_skin_frequency` in the bench parameters |

The heights start at the silicon under the shallow trench, because the PCell keeps active area and its fill out from under the spiral. The kit's typical parasitic-extraction stack gives the same metal thicknesses and sheet resistances. The area capacitance C_A agrees with εox·ε0/TILTM2, 12.96 aF/um².

The PCell figures come from the inductor2 code of the kit's SG13_dev library. They are the least width of 2 um and space of 2.1 um, the 5 nm drawing grid with d and w on 10 nm, the 10 nm added to each turn's space, the 30 um and 1 um of the leads, the TopVia2 pitch of 1.96 um with its 0.06 um allowance, and inductor_minD.

## Comparison with a Greenhouse sum

`tests/test_spiral.py::test_inductance_against_greenhouse_sum` draws the PCell with `klayout -zz -r tests/cases/draw_inductor2.py` and reads its TopMetal2 (134/0) and TopMetal1 (126/0) shapes. Each shape becomes the centre line between its two end edges. Shapes join where they touch on one metal or share a TopVia2 cut, and the current path runs from pin LA to pin LB, so the stubs beyond a junction drop out. Each segment is a bar of width w and its metal's thickness, at the middle of that metal's height. The sum takes Greenhouse's self term of every bar and the partial mutual inductance of every pair, twice. Parallel bars use Grover's formula for parallel filaments, with the geometric mean distance above for bars side by side on one metal. Perpendicular bars add nothing. Bars at 45 or 135 degrees that meet at a corner use Grover's closed form for filaments meeting at a point, and all other inclined pairs a numerical Neumann integral by 8-point Gauss–Legendre quadrature, in pieces no longer than the least distance between the two bars. A test holds these integrals to a plain midpoint sum, and the sum of a square loop to its closed form.

`python3 -m pytest -q -s tests/test_spiral.py -k greenhouse_sum` printed these values. The test fails beyond 5%.

| w (um) | s (um) | d (um) | turns | model L (pH) | Greenhouse sum (pH) | difference |
|---|---|---|---|---|---|---|
| 5 | 2.1 | 58.68 | 1 | 141.00 | 138.88 | +1.5% |
| 5 | 2.1 | 121.75 | 1 | 323.00 | 315.67 | +2.3% |
| 5 | 2.1 | 56.12 | 2 | 450.02 | 445.00 | +1.1% |

## Q at 24 GHz for each spiral used

Each row was printed by `python3 -m altbeam spiral --width-um 5 --space-um 2.1 --turns N --diameter-um D --f0-ghz 24`, and the inductance of each Greenhouse case is in the table above. A spiral that the design adopts gets a row from the same command, with the block and the inductance it serves.

| use | w (um) | s (um) | d (um) | turns | R at DC (ohm) | R at 24 GHz (ohm) | Q at 24 GHz |
|---|---|---|---|---|---|---|---|
| Greenhouse case | 5 | 2.1 | 58.68 | 1 | 0.612 | 3.13 | 6.71 |
| Greenhouse case | 5 | 2.1 | 121.75 | 1 | 1.071 | 5.48 | 8.52 |
| Greenhouse case | 5 | 2.1 | 56.12 | 2 | 2.387 | 7.18 | 8.59 |
| QAF, XL1 to XL4, 191.0 pH | 5 | 2.1 | 77.1 | 1 | 0.746 | 3.82 | 7.41 |

## Limits

No field solver is used. The inductance rests on the current sheet and the Greenhouse comparison, the resistance on the one-face skin expression, and the capacitances on parallel plates and a spreading disk. The one-face expression gives about five times the DC resistance of TopMetal2 at 24 GHz. Current on both faces would give about 2.8 times, and Q nearly twice as high. Nothing here measures which is nearer.

The wire inductance of the routes to the spiral is not extracted. The extracted netlist carries the spiral as one `inductor2` line, and the routes between its pins and the circuit add only their capacitance and, where extracted, their resistance.

The skin branch is exact at f0 only. Far below f0 the resistance falls towards R_dc, far above it settles at 2·R(f0) − R_dc, so Q away from the band is a rough figure.

The current sheet takes the turns as closed octagons. The model ignores the gap between the lead ends of the innermost turn, and counts the underpasses as TopMetal2 in R_dc.

The kit's LVS deck, run alone with `--net_only` on the drawn two-turn case of w 5 um, s 2.1 um and d 56.12 um, reported s = 2.097 um and d = 56.146 um. The one-turn case came back as drawn. The `.lib` takes such values as given, and they move L by 0.05%, but `Geometry` refuses the off-grid space.

Where (w/um + 0.06)/1.96 is an odd whole number, as at w = 5.82 um and 9.74 um, the PCell rounds the cut count half to even and draws one cut a side fewer than the model counts.
