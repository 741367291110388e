# Spiral extraction

## Design

Magic cannot extract a cell that holds the kit's inductor2 or inductor3 PCells, so `python3 -m altbeam.extraction CELL --gds GDS --schematic NETLIST --output NETLIST` writes the extracted netlist of such a cell, and signoff takes it through the cell's `extracted` key. `make extracted` runs it for every cell in `SPIRAL_CELLS`. Magic also leaves each npn13G2 emitter open, and the generator mends that too. It takes these steps.

1. It reads the GDS, finds each spiral by its cell name (the model name, alone or with a `$` number), reads the geometry from the PCell's label and the pins from the IND pin layer, finds each npn13G2 PCell with its emitter windows, and writes a flat copy without the spirals.
2. It runs the kit's KLayout LVS deck on the whole GDS and takes, for each spiral, the one inductor that the deck reports inside the spiral's outline.
3. Magic extracts the copy. At each spiral pin it gives the net of the TopMetal1 or TopMetal2 there, and at each emitter window the net of the Metal1 over it and its own emitter node.
4. Each npn13G2 line goes onto the net over its emitter windows, with the drawn emitter count.
5. One line per spiral joins the pin nets, with the substrate net (`--substrate`, `vss` unless given) as the last terminal and the geometry as the deck reads it.

| model | line | pins in line order | pin metals of the PCell |
|---|---|---|---|
| inductor2 | `Xspiral1 p m vss inductor2 w= s= d= nr_r=` | P and M, the left pin first | TopMetal2 for one turn, TopMetal1 for more |
| inductor3 | `Xspiral1 la lc lb vss inductor3 w= s= d= nr_r=` | LA, LC and LB, named by the PCell's IND texts | TopMetal1 for LA and LB, TopMetal2 for LC |

The deck matches an inductor2 with P and M exchanged and an inductor3 with LA and LB exchanged. Where the port nets fit a schematic instance only the other way round, the line turns its outer pins to follow the schematic.

| model | line | emitter net | Nx |
|---|---|---|---|
| npn13G2 | `X0 c b e vss npn13G2 Nx=` | the Metal1 over the PCell's EmWind windows | the count of those windows |

## Geometry check

The deck's device class must fit the model, `inductor` for inductor2 and `inductor3` for inductor3. Its w, s and d must each agree with the PCell's label within half the label's last digit plus 1%, and its nr_r exactly. The PCell quietly draws its least diameter in place of a smaller one and keeps the smaller one in its label, so the check fails on such a spiral. The drawing helpers refuse it earlier, when the drawn coil is more than 20 nm wider than the label asks.

The extraction refuses an inductor3 of any turn count but 2 or 4 before it runs a tool, because the deck misreads the others (see "Deck readings").

## Pins and leads

The pin boxes and the IND texts both go through the spiral's whole placement, offset included, so a spiral that is mirrored, turned or moved keeps its pin names. `test_tapped_spiral_away_from_the_origin_keeps_its_pins` places the tapped spiral as the combiner places its tank and its load.

The kit's inductor connection rules join every IND pin to TopMetal1 and to TopMetal2, whichever touches it outside the IND octagon. The pin box reaches 1 um out of the octagon. Magic is therefore asked for both metals at each pin, and two nets there are an error.

`TappedSpiral.lead` in the drawing helpers lays each inductor3 lead on its pin's own metal from the octagon out, and lands the route on the other metal over the lead's end with an array of TopVia2 cuts. The landing stays clear of the pin box, so the cuts are the lead's only joint to the route. Without them the pin floats in the deck's netlist, and the extraction fails. `tests/test_extraction.py::test_terminal_without_its_cuts_floats` removes the cuts at each of LA, LC and LB in turn and checks both.

No top metal of a route may enter the octagon, because the deck counts it as coil. With TopMetal2 laid over the LA pin box of a two-turn inductor3 of w = 5 um and d = 60 um, the deck read w = 1 um, d = 69.832 um and 3 turns (`test_metal_inside_the_octagon_is_misread`).

## Bipolar emitters

Magic makes one npn13g2 of each npn13G2 PCell on one of its emitter windows, whatever its Nx. Magic's emitter contact does not join the metal1 above it, so that emitter node stays apart from the emitter's wiring, and the line carries le and we exchanged (`le=70n we=0.9u`).

The generator asks Magic at each window for the node of its emitter types and for the net of its metal1 and via1. The Magic line whose emitter is one of a PCell's window nodes becomes that PCell's line. Its emitter moves onto the Metal1's net, its sizes give way to Nx, the count of windows, and in the capacitors every window node joins that net. With rc parasitics the emitter takes the piece of that net nearest the PCell's first window.

The schematic gives an npn13G2 its Nx alone, so the generator writes only PCells of one row of emitters with we = 0.07 um and le = 0.9 um, as the PCell's label `Ae=Nx*Ny*we*le` states them. It refuses any other npn13G2 and any emitter window outside an npn13G2 cell before it runs a tool.

An emitter is open when no port, no spiral pin and no element but its own npn13G2 and capacitors reach its net, and the run then fails. `tests/test_extraction.py` draws an npn13G2 of one emitter and one of two, each wired to labelled ports, and runs signoff's lvs and pex on the result. It fails the run on an emitter route cut short and on an emitter window without its Metal1. It also draws the combiner from the test case sizes and runs signoff's lvs and pex on its extraction.

## Net names

A label on a metal's text layer (datatype 25) with no pin under it names its net and makes no port. Magic keeps the name in its netlist, and the ports stay the labels that lie on a pin. The kit's KLayout deck lists such a net among the pins of its netlist and wraps a device line that grows too long onto + lines, which the generator joins before it reads a spiral's geometry. The combiner names the inner net of each MIM in this way ("Tank and combiner", section "Layout").

## Failures

A failure at a spiral names its cell and the lower left corner of its outline, and one at an npn13G2 names that corner alone. A failed run leaves no output.

| condition | message starts |
|---|---|
| a spiral cell with a pin count other than its model's | the spiral ... shows N IND pins |
| an inductor3 pin without exactly one of the texts LA, LC and LB | the IND pin ... carries the IND texts |
| an inductor3 of a turn count that the deck misreads | the inductor3 at ... has N turns |
| no inductor from the deck inside a spiral, or more than one | the KLayout LVS deck reports no ... / reports N inductors |
| an inductor of the other model's class | the KLayout LVS deck reads the ... as an ... |
| the deck's geometry against the label | the spiral at ... is drawn ... but the KLayout LVS deck reads ... |
| an inductor from the deck where no spiral cell is | the KLayout LVS deck reports an ... where the layout has no ... cell |
| a pin that no metal touches | no net touches the ... pin of the spiral ... |
| a pin on two nets | the ... pin of the spiral ... touches 2 nets |
| a pin on a net that reaches nothing but capacitors, no port and no other spiral pin | the ... pin of the spiral ... is on ..., which reaches nothing but capacitors |
| a schematic instance of a spiral model on the wrong node count | ... is an inductor3 on N nodes, not 4 |
| an npn13G2 without one label `Ae=Nx*Ny*we*le` | the npn13G2 at ... has N PCell labels |
| an npn13G2 of more than one row or of another emitter size | the npn13G2 at ... is drawn with Ny= |
| an npn13G2 whose windows differ from its Nx | the npn13G2 at ... shows N emitter windows for Nx=M |
| an emitter window outside an npn13G2 cell | the emitter window at ... lies in no npn13G2 cell |
| an emitter window without Metal1 | no Metal1 covers the emitter window ... |
| the windows of one npn13G2 on two nets | the emitters of the npn13G2 at ... lie on N nets |
| Magic's npn13g2 count in an npn13G2 other than one | ...: magic finds N npn13g2 in the npn13G2 at ... |
| a Magic npn13g2 whose emitter lies under no window | ...: the npn13g2 X has its emitter ... under no emitter window |
| another element on Magic's emitter node | ...: X reaches the emitter node ... |
| an emitter net that nothing but its npn13G2 and capacitors reach | the emitter of the npn13G2 at ... is on ..., which reaches nothing but |

## Deck readings

`python3 -m altbeam.deck_survey --work FOLDER` draws a grid of PCells, runs the deck on it once and sorts each spiral by how the deck read it. A spiral is read right when the deck's geometry agrees with the drawn one as in the geometry check. The run `python3 -m altbeam.deck_survey --work build/survey --widths 3 8 0.5 --diameters 40 150 1 --turns 2 3` covered 2442 inductor3 of s = 2.1 um.

| turns | w (um) | d read right (um) | d raised by the PCell (um) |
|---|---|---|---|
| 2 | 3 and 3.5 | 40 to 150 | none |
| 2 | 4 | 43 to 150 | 40 to 42 |
| 2 | 4.5 | 47 to 150 | 40 to 46 |
| 2 | 5 | 51 to 150 | 40 to 50 |
| 2 | 5.5 | 55 to 150 | 40 to 54 |
| 2 | 6 | 59 to 150 | 40 to 58 |
| 2 | 6.5 | 63 to 150 | 40 to 62 |
| 2 | 7 | 68 to 150 | 40 to 67 |
| 2 | 7.5 | 72 to 150 | 40 to 71 |
| 2 | 8 | 76 to 150 | 40 to 75 |
| 3 | 3 to 8 | none | 40 to 58 at w = 3 um, rising to 40 to 123 at w = 8 um |

Every two-turn inductor3 was read right, the raised ones at their drawn diameter. Every three-turn inductor3 was misread, raised or not. For the three-turn tapped spiral of the tests, drawn with w = 5 um and d = 100 um, it reads w = 4.158 um, s = 0 and d = 113.492 um (the test case report of `test_inductor3_the_deck_misreads_fails`).

The default grid (w 3 to 8 um in 1 um steps, d 40 to 150 um in 10 um steps) with `--turns 4 5` read every four-turn inductor3 drawn as labelled right and every five-turn one wrong. With `--models inductor2 --turns 1 2 3` it read every inductor2 right. `tests/test_deck_survey.py` runs a two-turn and a three-turn inductor3 of w = 5 um and d = 100 um and holds the first read right and the second misread, so a kit whose deck changes shows there.
