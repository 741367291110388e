# altbeam sizer

altbeam sizer sizes, draws and signs off the receive element of a 24 GHz phased-array tile on IHP SG13G2. The element is a 4-bit active vector-sum phase shifter (a quadrature all-pass filter, two switched npn13G2 cascode VGAs and a cascode combiner with an LC load) together with the 16-bit eFuse read path that holds its calibration code. The Python package `altbeam` derives every size from the design inputs in `designs/`, writes the netlists through templates, draws the layouts with KLayout and runs the benches in ngspice.

## Set-up

Two commands do everything, from the repository's root with `PDK_ROOT` pointing at the process kits:

| command | what it does |
|---|---|
| `make` | sizes `designs/k24.toml` into `build/k24/`, writes the netlists, draws and extracts the layouts built so far, netlists the benches and runs the typical benches on the extracted netlists that signoff judges, the VGA states bench among them |
| `make test` | runs the tests |

Both commands first install the Python packages named in `pyproject.toml` that are missing, and `make test` adds its `test` extra. They use the pip of the Python that runs them (`PYTHON`, `python3` unless given). Besides Python 3.11 with pip, a machine then needs only the EDA tools and the kit.

`.ci/run` checks the system and EDA tools, runs `make test`, builds every netlist, layout and bench from source and runs `signoff` on both configurations.

## Designs

A design file holds the inputs of one shifter. Its sections `[design]`, `[supply]` and `[stability]` are common, and each block owns its own section: `[unit]` for the unit cell, `[qaf]` for the quadrature all-pass filter, with its spiral in `[qaf.spiral]` and its wiring capacitance in `[qaf.wiring]`, `[feeds]` for the base-bias feeds, `[vga.decoder]` for the decoder's transistors and `[reference]` for the bias cell. The key `design.name` is a plain file name and equals the file's name, because it names the design's build folder.

`make DESIGN=NAME` sizes `designs/NAME.toml` into `build/NAME/` and builds and runs everything that `make` does for k24. `make DESIGN_FILE=path/NAME.toml` takes a design file from elsewhere. To size a second design, copy `designs/k24.toml` to `designs/NAME.toml`, set `design.name` to NAME, change the inputs and run `make DESIGN=NAME`. `make signoff DESIGN=NAME` signs off that design. The tests read `build/k24/`.

A failed sizing leaves the sizes, netlists and sizing runs of the last good sizing in place. The runs of the failed sizing stay in `runs.partial/`.

| path in `build/NAME/` | contents |
|---|---|
| `sizes.json` | every size, the QAF's prediction of its bench figures and the list of sizing runs |
| `bench_params.spice` | the bench parameters, which every xschem bench includes |
| `runs/` | the ngspice decks and logs of the sizing |
| `netlists/` | the schematic netlists of the cells |
| `gds/` | the layouts |
| `extracted/` | the extracted netlists that signoff judges, `qaf.spice` and `combiner.spice` from the project's extraction and `vga_unit.spice` from `signoff extract`, which writes it into `build/extracted/` and make moves here |
| `extraction/` | the work folders of the project's extraction |
| `benches/` | the netlisted benches and the work folders of their plain runs |

make sets the xschem variable `altbeam_design` to the design's name, so the netlisted benches include that design's `bench_params.spice`. xschem started by hand takes k24.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, sympy, jinja2 and the klayout module (pytest and pytest-xdist for the tests) | the sizing tool and the extraction of spiral cells |
| ngspice 45 | every simulation |
| KLayout with the kit's SG13_dev PCells | layouts |
| Magic and netgen | extraction and LVS, through `signoff`, and Magic in the project's extraction of spiral cells |
| xschem | testbenches |
| OpenVAF | the behavioural model, when it is built |
| `signoff` | sign-off of every block |

The process kit is `ihp-sg13g2` under `$PDK_ROOT`. The CACE datasheet comes with the hand-over views.

## Commands

Benches are named CELL_tb_ANALYSIS, such as `vga_unit_tb_states`. Each block reads the corners of its own limits file, so a bench runs at the corners of the block that owns its cell. The commands below take `--design NAME` where they read a build folder, k24 unless given.

| command | what it does |
|---|---|
| `python3 -m altbeam size designs/NAME.toml` | sizes the blocks in order and writes `build/NAME/` up to the netlists |
| `python3 -m altbeam bench BENCH --corner CORNER` | runs a netlisted bench as a plain ngspice deck with the corner's models and the extracted netlists that signoff judges, or the schematic ones with `--schematic`, and runs the bench's post script on its log |
| `python3 -m altbeam.checks.stability --cell CELL --corner CORNER` | runs the cell's stability bench, `vga_unit_tb_stability` with `vga_unit_tb_common_mode`, `qaf_tb_stability`, `vga_tb_stability`, `decoder_tb_stability`, `combiner_tb_stability` or `bias_tb_stability`, with a branch inductance in series with every cap_cmim where the cell has any, in the units alone for the QAF and the units' whole common mode, in the units and the base feeds for the bias cell, and, for the combiner, the estimated feed inductances, and prints the least conductance of the cell's ports and modes |
| `python3 -m altbeam.checks.terminals --cell decoder --deck build/NAME/benches/decoder_tb_logic.spice FOLDER --netlist NETLIST` | prints the largest voltage across two terminals of any sg13_lv device of the cell from the data files that `decoder_tb_logic` wrote in FOLDER |
| `python3 -m altbeam.checks.headroom --cell vga_unit LOG --netlist NETLIST` | prints the largest and least Vce of every npn13G2 of the cell from the states bench's log, or with `--cell bias` from the log of `bias_tb_op` |
| `python3 -m altbeam.checks.unit_states --cell vga_unit --sizes build/NAME/sizes.json LOG --netlist NETLIST --corner CORNER` | the unit bench's post script, which prints the headroom figures and the bench's gm and output admittance over the sizing's record at the corner |
| `python3 -m altbeam.checks.metrics LOG` | prints the states figures of the specification's definitions from the per-state lines of a states bench |
| `python3 -m altbeam.checks.states --sizes build/NAME/sizes.json LOG --corner CORNER` | the VGA states bench's post script, which prints the states figures, the Vce extremes of both VGAs and the sizing's prediction beside them |
| `python3 -m altbeam.checks.prediction --cell qaf --sizes build/NAME/sizes.json LOG --corner CORNER` | prints the sizing's prediction of the QAF bench's figures and the bench's difference from it |
| `python3 -m altbeam.checks.tank --cell combiner --sizes build/NAME/sizes.json LOG --corner CORNER` | the tank bench's post script, which prints the peak's distance from f0 and from the sizing's prediction in percent and the impedance at f0 over the prediction |
| `python3 -m altbeam.checks.gain --cell combiner --sizes build/NAME/sizes.json LOG --netlist NETLIST --corner CORNER` | the combiner gain bench's post script, which prints the largest and least Vce of the cell's npn13G2 and the gain less the sizing's prediction |
| `python3 -m altbeam.checks.startup --sizes build/NAME/sizes.json LOG --corner CORNER` | the post script of `bias_tb_startup`, the start-up bench on the top cell `phase_shifter`, which reads `startup.data` beside the log and prints the largest tail-current error against the operating point and the count of select lines off their rail after each code step |
| `python3 -m altbeam spiral --f0-ghz F ...` | prints the lumped model of one inductor2 spiral, or of one inductor3 with `--model inductor3`, or picks its diameter for a target inductance, as "Spiral model" describes |
| `python3 -m altbeam.extraction qaf ...` | extracts a cell with inductor2 or inductor3 spirals, which Magic cannot, through `make extracted` |
| `python3 -m altbeam.deck_survey --work FOLDER` | runs the kit's KLayout LVS deck on a grid of spiral PCells and prints the geometries it reads right, as "Spiral extraction" describes |
| `make copies` | runs the states bench at typical and the same circuit as 16 copies in one deck, and fails where a state's phase or gain differs by more than 0.01 degree or 0.01 dB. It runs outside CI and takes about 18 minutes |
| `make common-mode-kick` | runs `qaf_tb_kick` at fast_cold and slow_hot, a common-mode kick at the QAF inputs with the bias cell and a centre-tapped source, and prints the late over the early envelope of each run through `python3 -m altbeam.checks.kick`. It runs outside CI and takes about 2 minutes |
| `make startup-fault` | runs `bias_tb_startup` at the three corners on a copy of the bias without its start-up device, the test of `tests/test_startup_fault.py` that CI leaves out for its time, and fails unless the planted copy fails `startup_bias` at each corner |
| `make input-rows` | runs the states bench at typical on a copy of the extracted QAF with `ROW_PH` (60 unless given) in series in each input row and again with 0 pH, and prints the figures of both. It runs outside CI and takes about 6 minutes |
| `python3 -m altbeam.checks.copies --stepped LOG --copies LOG` | compares a stepped log with a log of the 16 copies without running either |
| `python3 -m altbeam.wiring build/NAME/extracted/qaf.spice --cell qaf` | prints the `[qaf.wiring]` table of the design file from the extracted QAF |
| `python3 -m altbeam.wiring build/NAME/extracted/combiner.spice --cell combiner --sides` | prints `combiner.tank_wiring_ff` and `combiner.load_wiring_ff` of the design file, the combiner's own wiring per side at each spiral in differential drive |

`python3 -m altbeam bench` prints the netlist that each cell comes from, then one line `BENCH CORNER extracted NAME = VALUE` per figure, with `schematic` in place of `extracted` under `--schematic`. Under signoff the checks read the corner, the netlist and the log from signoff's environment (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER` and `SIGNOFF_DIR`), and the unit, prediction, states, terminals, tank and gain checks run as the post scripts of their benches. The vga and the decoder are not drawn yet, so the benches include their schematic netlists around the extracted QAF and units.

## Sign-off

`signoff` is the project's sign-off. `signoff run signoff/phase_shifter.toml` and `signoff run signoff/efuse_bank.toml` judge the two blocks against the specification's limits, which are copied unchanged into `signoff/*.limits.toml` by `make lock`. The shifter's configuration judges the build folder of k24, and `signoff run signoff/phase_shifter.toml -D design=NAME` judges that of another design. Only `SIGNOFF PASS` on the last line of a run means that a block is signed off. Every row that is not met yet, and every cell, bench, fault and view not built yet, is listed with its reason in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `altbeam/` | the tool: the CLI, the design-file reader, the kit and corner reader, the run recorder, the netlist writer and its templates, the bench runner, the spiral model, the project's extraction with its deck survey and the wiring table |
| `altbeam/blocks/` | one sizing module per block, bias, unit cell, QAF, base-bias feeds, VGA with its decoder, tank and combiner, and the bias cell's references, the top cell `phase_shifter`, and the sizing order |
| `altbeam/checks/` | the project's own measurements, metrics, states, headroom, recorded figures, stability, terminals, prediction, tank, gain and start-up, each taking the cell or bench it judges |
| `altbeam/devices.py` | device characterisation, the rppd width tables, the cmim fit, the fT reading and the npn13G2 card reads, with the drawing grids |
| `altbeam/spice.py` | SPICE text helpers and the ngspice runner |
| `altbeam/layout/` | the layout scripts |
| `designs/` | design inputs, one file per design |
| `models/` | the lumped model of the kit's inductor2 spiral |
| `xschem/` | symbols and testbenches with their control scripts |
| `signoff/` | sign-off configurations, limits copies and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | cell documents, design review table |
| `build/NAME/` | everything generated for the design NAME, never committed |
