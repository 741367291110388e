# Spiral model

## Design

The kit ships the inductor2 and inductor3 PCells but no simulation model for either. The inductor2 model comes first here; the centre-tapped inductor3, which the tank and the combiner use, has its own section below. `models/inductor2.lib` defines the subcircuit `inductor2 p m bn` with the PCell's own parameters: the trace width `w`, the space `s`, the inner diameter `d` (the PCell's "distance in the center of the inductor") and the number of turns `nr_r`. Lengths are in metres, as in the kit's xschem symbol, and KLayout's LVS deck extracts the same four values from the drawn shapes. One instance line therefore serves the schematic, the extracted netlist and LVS. Every element value is a `.param` expression of the four parameters inside the subcircuit.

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
| `Geometry(width_um, space_um, diameter_um, turns, model="inductor2")` | a checked geometry, or SpiralError for anything the PCell would not draw as given or the model does not hold; `model` is `"inductor2"` or `"inductor3"` |
| `inductance(geometry)` | L in H, the current sheet with its thickness term plus the feed pair; for inductor3 the differential inductance between LA and LB, with the gap term |
| `half_inductance(geometry)` | inductor3: L in H from LA to LC with LB open |
| `coupling(geometry)` | inductor3: k of the two halves, with `inductance` = 2·L_half·(1 + k) |
| `common_inductance(geometry)` | inductor3: L in H from LA and LB tied to LC, (pair + tap)/2 |
| `sheet_inductance`, `thickness_inductance`, `gap_inductance`, `feed_inductance`, `pair_inductance`, `tap_inductance` (each of `geometry`) | the terms below, in H; the gap term is 0 for inductor2, and the last two are for inductor3 only |
| `elements(geometry, frequency)` | the element values with the skin branches set at frequency, the design's f0: an `Elements` of eight for inductor2, a `TappedElements` of fifteen for inductor3 |
| `resistance(geometry, frequency)` | series resistance with the skin effect at a frequency; for inductor3 from LA to LB |
| `admittance(geometry, frequency, skin_frequency)` | complex admittance matrix with bn grounded at frequency, as a numpy array, with the skin branches at skin_frequency: 2 by 2 of p and m for inductor2, 3 by 3 of LA, LC and LB, in that order, for inductor3 |
| `quality(geometry, frequency, skin_frequency)` | for inductor2 Im(1/Y11)/Re(1/Y11), Q seen from one port with the other grounded; for inductor3 the differential Q between LA and LB with LC at AC ground, from Z = 2/(Y_LA,LA − Y_LA,LB) |
| `pick(target_h, width_um, space_um, turns, model="inductor2")` | the Geometry on the PCell's 10 nm diameter grid whose L (for inductor3 the differential L) lies nearest the target |
| `least_diameter(width_um, space_um, turns, model="inductor2")` | the PCell's least inner diameter, in um; SpiralError for an inductor3 of fewer than two turns |

`pick` bisects the 10 nm grid between the least diameter, rounded up to the grid, and 300 um in at most 16 steps, which close any bracket of that span. A target below the inductance of the first or above that of the last is a SpiralError, and so is a garbled argument. Below the first, the message names the smallest spiral of the model, width, space and turns, its inductance and its diameter.

`python3 -m altbeam spiral --width-um W --space-um S --turns N --f0-ghz F` with `--diameter-um D` or `--target-ph L` prints the elements, L and Q of one spiral, with the skin branch at F. It reads Q at F, or at `--frequency-ghz` where that is given. `--model inductor3` takes the centre-tapped spiral, whose target, L, resistance and Q are differential, and adds its half inductance, k and terms.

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

## inductor3, the centre-tapped spiral

The tank and the combiner take their VCC feed at a centre tap, so they use the kit's inductor3 PCell. `models/inductor3.lib` defines the subcircuit `inductor3 la lc lb bn` with the same four parameters as inductor2, in metres, and its pins in the order of the kit's xschem symbol inductor3.sym: LA, LC, LB and the substrate. Every element value is a `.param` expression of the four parameters. The skin branches sit at the parameter `inductor3_skin_frequency`, which `build/NAME/bench_params.spice` and the QAF sizing's network runs set beside `inductor2_skin_frequency`, from the same f0. A deck that leaves it undefined fails. `signoff/phase_shifter.toml` includes the `.lib` with inductor2's, and so does the header of the project's own bench runs.

### What the PCell draws

inductor3 is drawn by the same code as inductor2 (inductors_code.py of the kit's SG13_dev library), with these differences for two turns:

- The two turns are the same octagons as inductor2's, with the same top crossing: a TopMetal2 bridge and a TopMetal1 underpass with a TopVia2 array at each end.
- The outer turn's bottom is closed by a TopMetal2 bar from −x_via to x_via, and the centre tap, a TopMetal2 trace of width w, runs from y = −1 um up to that bar at x = 0. Pin LC is on TopMetal2 at its foot.
- The leads are TopMetal1 at x = ±(w + s), from y = −1 um to the top of the innermost turn's bottom side, so their pitch is p = 2(w + s) instead of inductor2's w + s. LA is the lead at −(w + s), LB the one at +(w + s). The innermost turn stops at ±(s + w/2), and a TopVia2 array joins each end to its lead.
- The PCell's least diameter is inductor_minD, as for inductor2: 25.84 um at w 2 um and s 2.1 um (the kit's Dmin for inductor3) and 50.585 um at w 5 um, s 2.1 um. `test_tapped_least_diameter_is_what_the_pcell_draws_for_a_smaller_d` draws d = 1 um and finds that value.

The current path from LA runs up its lead, round the left half of the inner turn, over the crossing to the right half of the outer turn, down to the bar and the tap. The path from LB is its mirror image, except that it takes the TopMetal1 underpass and its two via arrays. The halves' Greenhouse sums below differ by 0.04 to 0.6%.

**Three turns are not drawn cleanly, and the model refuses odd turn counts.** For an odd count the PCell draws the outer turn's bottom bar and also the bottom crossing between the outer and second turns, so both ends of the outer turn's bottom, the centre tap and both ends of the second turn become one junction. At the top it gives each half of the outer turn a crossing to a fourth turn that it does not draw. The outer turn then hangs from the centre tap's junction and carries no current; the three-turn inductor3 is a two-turn centre-tapped coil with a dead outer ring. `test_tapped_three_turns_leave_the_outer_turn_out_of_the_path` draws it at w 5, s 2.1, d 80 um and shows that each half of the outer turn meets the rest only within a width of its bottom, and that its top crossings lead nowhere. Four or more turns are drawn cleanly, but the model holds two turns only (see Limits), so `Geometry` refuses every count but 2 and for any other `nr_r` the `.lib` gives its elements no finite value, which ngspice refuses.

### Model

| element | nodes | what it stands for |
|---|---|---|
| R1, R4 | la, a1 and b1, lb | resistance of one half at DC: half the turns, one lead and half the TopVia2 arrays |
| L1, L3 | a1, a2 and b2, b1 | main inductance of each half, L3 named from its centre end so that the differential current enters both at the dot |
| K1 | L1, L3 | their coupling |
| R2 with L2, R3 with L4 | a2, x and x, b2 | skin branch of each half |
| R5, R6 with L5 | x, t and t, lc | the centre tap's resistance at DC and its skin branch |
| C1 | la, lb | capacitance between the halves' traces, at the crossing and between the leads |
| C2, C4 | la, sa and lb, sb | oxide capacitance at LA and LB |
| C3 | lc, sc | oxide capacitance at LC |
| R7 with C5, R9 with C7 | sa, bn and sb, bn | substrate under a quarter of the spiral each |
| R8 with C6 | sc, bn | substrate under the other half |

A symmetric three-terminal inductance has two values. With LC as reference its inductance matrix is [[L_half, M], [M, L_half]], so that the differential inductance between LA and LB is L_diff = 2(L_half + M) = 2·L_half·(1 + k), and LA and LB tied against LC show L_common = (L_half − M)/2. The model computes L_diff and L_common from the drawn geometry, and from them

L_half = L_diff/4 + L_common, k = (L_diff/4 − L_common)/(L_diff/4 + L_common).

The tap's own inductance and its mutual inductance to the leads are part of both, so the tap's branch holds only resistance.

### Equations

n = 2, and s', d_out, d_avg, ρ and ℓ are as for inductor2. p = 2(w + s) is the pitch of the leads, ℓf = 31 um + (w + s) + w/2 the length of each lead up to the innermost turn's centre line and ℓt = 31 um + w/2 the length of the tap up to the outer turn's centre line.

**Differential inductance.** The current sheet and its thickness term are inductor2's. The sheet closes the innermost turn, which the PCell leaves open over the pitch p between the leads; the model takes the sheet's share of that length out:

L_gap = −(L_sheet + L_thick)·p/ℓ

The feed pair is inductor2's with the pitch p, length ℓf and TopMetal1, and

L_diff = L_sheet + L_thick + L_gap + L_feed.

Without the gap term the model reads 1.8 to 3.2% above the Greenhouse sums below, with it −1.2 to +1.4%. The inductor2 model keeps its closed turns.

**Common inductance.** With LA and LB tied, the currents of both halves run towards the tap. On either side of the coil the trace of one half lies beside the trace of the other at the pitch w + s', carrying the opposite current: a pair of length ℓs = 4·tan(π/8)·d_avg, half of one mean turn, for which inductor2's bar and parallel-filament formulas with the geometric mean distance g(w + s') give

L_pair = 2·[L_bar(ℓs, w, t2) − M(ℓs, g(w + s'))].

At the bottom the two leads carry I each up and the tap 2I down between them. The leads' mutual inductance uses g(p), as in the feed pair. Lead and tap lie on different metals, (h2 + t2/2) − (h1 + t1/2) = 5.3 um apart in height, and their filaments are r = √((p/2)² + 5.3 um²) apart. They start side by side and the lead runs w + s further, so their mutual inductance is Grover's for parallel filaments of unequal length:

M'(a, b) = μ0/(4π)·[F(a) + F(b) − F(a − b) − F(0)], F(u) = u·asinh(u/r) − √(u² + r²)

The energy W = I²·L_tap/2 of the three gives

L_tap = L_bar(ℓf, w, t1) + 2·L_bar(ℓt, w, t2) + M(ℓf, g(p)) − 4·M'(ℓf, ℓt)

and L_common = (L_pair + L_tap)/2. The two pairs and the three lines hold the field close to themselves, so their partial mutual inductances with one another are left out; the Greenhouse sum of the drawn shapes at w 5, s 2.1, d 80 um puts them at 0.14 pH of the common inductance's 57 pH.

**Resistance.** Each half takes half the turns less the gap, one lead and half the TopVia2 arrays; the tap is TopMetal2.

R_half = Rs2·(ℓ − p)/(2w) + Rs1·ℓf/w + n·R_TV2/k², R_tap = Rs2·ℓt/w

Their values at f0 carry inductor2's skin factors F2 and F1 (the vias none). R2 = 2·(R_half(f0) − R_half) and R_t2 = 2·(R_tap(f0) − R_tap) are the two skin branches' resistances, L2 = R2/ω0 and L_t2 = R_t2/ω0. Each branch shows R/(2ω0) of inductance at f0, so

L1 = L_half − R2/(2ω0) − R_t2/(2ω0), M1 = M + R_t2/(2ω0), K1 = M1/L1

and at f0 the half from LA to LC shows R_half(f0) + R_tap(f0) + jω0·L_half and the differential path 2·R_half(f0) + jω0·L_diff. `test_tapped_skin_branches_meet_the_half_and_the_differential_inductance_at_their_frequency` checks both.

**Capacitance.** Beside each other, the traces of the two halves sit half the voltage between LA and LB apart, as inductor2's two turns sit half the port voltage apart, and so do the leads where they pass under the outer turn and the crossing's underpass. C1 therefore has inductor2's form at n = 2, with the leads' side term at the pitch p:

C1 = [C_A·3(n−1)w² + ε0·εox·t2·ℓ_gap/s']/n² + ε0·εox·t1·ℓf/(p − w)

Each half puts half its turns' oxide capacitance at either end, so LC takes half of the coil's and LA and LB a quarter each. Each lead stays at its pin and the tap at LC.

C2 = C4 = C_coil/4 + ε0·εox·w·ℓf/h1, C3 = C_coil/2 + ε0·εox·w·ℓt/h2, with C_coil = ε0·εox·w·(ℓ − p)/h2

The substrate disk of inductor2, of spreading resistance ρsi/(2D) and capacitance 2·ε0·εsi·D, divides in the same shares:

R7 = R9 = 2ρsi/D, C5 = C7 = ε0·εsi·D/2, R8 = ρsi/D, C6 = ε0·εsi·D

The process and PCell constants are inductor2's; `test_tapped_library_constants_are_the_modules` holds every constant of the `.lib` to the module's. `test_tapped_library_mirrors_the_module_in_ngspice` runs an ngspice AC analysis of the `.lib` at 24 GHz for (w, s, d) = (3, 2.1, 40), (5, 2.1, 80) and (8, 2.1, 150) um and holds all nine entries of the 3 by 3 admittance matrix of LA, LC and LB to the module's within 1%. Run with its skin branches at 60 GHz it matches the module at 60 GHz, and misses the 24 GHz network by more than 5%, so it takes the frequency from the deck.

### Comparison with a Greenhouse sum

`tests/test_spiral.py::test_tapped_inductance_against_greenhouse_sum` draws the inductor3 PCell with `klayout -zz -r tests/cases/draw_inductor3.py` and sums the current path as for inductor2. The tap's centre line ends against the side of the outer turn's bar; `greenhouse.current_path` carries it on by half a width to the bar's centre line. It sums the path from LA to LB, L_diff, and the paths from LA and from LB to LC, the two halves with the other pin open, and takes k = L_diff/(2·L_half) − 1 with their mean. The test fails beyond 5% on L_diff and on L_half, and beyond 0.03 on k.

`python3 -m pytest -q -s tests/test_spiral.py -k tapped_inductance_against` printed these values.

| w (um) | s (um) | d (um) | model L_diff (pH) | Greenhouse (pH) | difference | model L_half (pH) | Greenhouse LA–LC, LB–LC (pH) | difference | model k | Greenhouse k |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 | 2.1 | 40 | 314.70 | 318.52 | −1.20% | 115.00 | 117.87, 117.22 | −2.16% | 0.368 | 0.355 |
| 5 | 2.1 | 60 | 480.49 | 482.52 | −0.42% | 166.43 | 169.24, 168.76 | −1.52% | 0.444 | 0.428 |
| 5 | 2.1 | 80 | 667.57 | 663.50 | +0.61% | 222.05 | 223.36, 222.85 | −0.47% | 0.503 | 0.487 |
| 5 | 2.1 | 100 | 866.77 | 856.91 | +1.15% | 280.70 | 280.58, 280.05 | +0.14% | 0.544 | 0.528 |
| 8 | 2.1 | 150 | 1321.86 | 1304.26 | +1.35% | 419.87 | 418.44, 418.26 | +0.36% | 0.574 | 0.559 |
| 5 | 4 | 120 | 1044.75 | 1038.75 | +0.58% | 347.53 | 347.77, 347.33 | −0.01% | 0.503 | 0.494 |

The common inductance, L_half − L_diff/4, is where the model is weakest: it reads 1.5 to 2.9 pH below the sums, 1.7 to 4.3% of it. The leads' and tap's term matches its part of the sum; the pair of straight bars leaves out the crossing, the bends, the underpass and the end of the inner trace at its lead. That puts k 0.009 to 0.016 high.

### Q at 24 GHz

Each row was printed by `python3 -m altbeam spiral --model inductor3 --width-um 5 --space-um 2.1 --turns 2 --diameter-um D --f0-ghz 24`. L and R are differential, between LA and LB, and Q is the differential Q with LC at AC ground.

| w (um) | s (um) | d (um) | turns | L_diff (pH) | L_half (pH) | k | R at DC (ohm) | R at 24 GHz (ohm) | Q at 24 GHz |
|---|---|---|---|---|---|---|---|---|---|
| 5 | 2.1 | 60 | 2 | 480.49 | 166.43 | 0.444 | 2.412 | 7.31 | 9.37 |
| 5 | 2.1 | 80 | 2 | 667.57 | 222.05 | 0.503 | 2.704 | 8.80 | 10.37 |
| 5 | 2.1 | 100 | 2 | 866.77 | 280.70 | 0.544 | 2.996 | 10.29 | 10.87 |

The tap adds 0.074 ohm at DC and 0.38 ohm at 24 GHz to the common path only.

### Limits

The inductor2 limits hold here too: no field solver, the one-face skin expression, parallel-plate and disk capacitances, and a skin branch exact at f0 only.

The model holds two turns. The differential inductance of four turns follows from the same terms: at w 5, s 2.1, d 90 um it reads 2764.5 pH against a Greenhouse sum of 2753.3 pH, +0.4%. But with four turns each side of the coil carries four traces whose currents alternate between the halves in the common drive, and neither the pair nor the leads' and tap's term covers that, so the model refuses it rather than give a wrong k.

The halves are taken as mirror images. The TopMetal1 underpass and its two via arrays are in the half from LB, and the model gives each half half of them, as it gives each half half the gap between the leads.

The capacitance between each lead and the tap, on different metals beside each other over about 31 um, is left out. As a plate of the lead's thickness across the least distance between their faces, about 3.5 um, it comes to about 0.7 fF at w 5 um.

The kit's LVS deck has not been run on a drawn inductor3 here, and the extraction of inductor3 instances is another change's.
