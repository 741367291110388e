# altbeam sizer

altbeam sizer sizes, draws and signs off the receive element of a 24 GHz phased-array tile on IHP SG13G2. The element is a 4-bit active vector-sum phase shifter (a quadrature all-pass filter, two switched npn13G2 cascode VGAs and a cascode combiner with an LC load) together with the 16-bit eFuse read path that holds its calibration code. The Python package `altbeam` derives every size from the design inputs in `designs/`, writes the netlists through templates, draws the layouts with KLayout and runs the benches in ngspice.

## Set-up

Two commands do everything, from the repository's root with `PDK_ROOT` pointing at the process kits:

| command | what it does |
|---|---|
| `make` | sizes `designs/k24.toml`, writes the netlists, draws and extracts the layouts built so far and runs the typical benches |
| `make test` | runs the tests |

Both commands first install the Python packages named in `pyproject.toml` that are missing, and `make test` adds its `test` extra. They use the pip of the Python that runs them (`PYTHON`, `python3` unless given). Besides Python 3.11 with pip, a machine then needs only the EDA tools and the kit.

`.ci/run` checks the system and EDA tools, runs `make test`, builds every netlist, layout and bench from source and runs `signoff` on both configurations.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, sympy, jinja2 and the klayout module (pytest for the tests) | the sizing tool and the extraction of spiral cells |
| ngspice 45 | every simulation |
| KLayout with the kit's SG13_dev PCells | layouts |
| Magic and netgen | extraction and LVS, through `signoff`, and Magic in the project's extraction of spiral cells |
| xschem | testbenches |
| OpenVAF | the behavioural model, when it is built |
| `signoff` | sign-off of every block |

The process kit is `ihp-sg13g2` under `$PDK_ROOT`. Every bench also runs as a plain ngspice deck through `python3 -m altbeam bench NAME --corner CORNER`, which supplies the corner's models and the cell netlists as signoff does. The stability bench `vga_unit_tb_stability` needs the branch inductances that `python3 -m altbeam.stability` adds to the cell, so it runs through that command instead, with the same `--corner`. Benches are named BLOCK_tb_ANALYSIS, such as `vga_unit_tb_states`. `python3 -m altbeam spiral` prints the lumped model of one inductor2 spiral, or picks its diameter for a target inductance, as "Spiral model" describes. Magic cannot extract a cell with an inductor2, so `make extracted` writes `build/extracted/qaf.spice` with `python3 -m altbeam.extraction`, and signoff signs off on that netlist. `python3 -m altbeam.wiring build/extracted/qaf.spice` prints the `[wiring]` table of the design file, on which the QAF is solved. The CACE datasheet comes with the hand-over views.

## Sign-off

`signoff` is the project's sign-off. `signoff run signoff/phase_shifter.toml` and `signoff run signoff/efuse_bank.toml` judge the two blocks against the specification's limits, which are copied unchanged into `signoff/*.limits.toml` by `make lock`. Only `SIGNOFF PASS` on the last line of a run means that a block is signed off. Every row that is not met yet, and every cell, bench, fault and view not built yet, is listed with its reason in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `altbeam/` | the tool: one sizing module per block, the run recorder, templates, layout scripts, benches runner, CLI |
| `designs/` | design inputs |
| `models/` | the lumped model of the kit's inductor2 spiral |
| `xschem/` | symbols and testbenches with their control scripts |
| `signoff/` | sign-off configurations, limits copies and the pending list |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` planted faults |
| `doc/` | cell documents, design review table |
| `build/` | everything generated, never committed |
