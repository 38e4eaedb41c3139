# sieve-sizer

sieve-sizer sizes transistor-level RF blocks on IHP SG13G2 against a specification file. It renders a netlist for each candidate, simulates it with batch ngspice over the specification's corners, keeps the worst corner of every row, and drives that loop with Optuna, pymoo NSGA-II and SciPy. The blocks it sizes are laid out with the kit's PCells and the tool's own octagonal spirals, extracted, and signed off. The first block is lna20, a 19.7 to 21 GHz two-stage cascode LNA. The first cell built is the spirals test cell, which proves the spiral generator, its pi model and the composed extraction before the LNA depends on them. lna20 is sized, with its four benches, and laid out whole. Its core (every device but the spirals) is extracted by Magic with wire resistance and composed with the six spirals' models and the partial inductance of their straps, and its specification rows are judged on that composed netlist (the rows not met are listed in `signoff/pending`).

## Set-up

On a fresh machine with the tools below on PATH, two commands do everything:

```
make          # the spirals test cell and the lna20 netlist and layout, then signoff of both (SIGNOFF OPEN: every miss is on the pending list)
make test     # the tests, then the sign-off of the spirals test cell and of lna20, and the independent bench's short form
```

`make` draws the spirals test cell (`build/gds/spirals.gds`), extracts its core (`build/extracted/spirals_core.spice`) and composes it with its spirals (`build/pex/spirals.spice`), renders the lna20 netlist at the sized point (`blocks/lna20/lna20.spice`), draws lna20 from it (`build/gds/lna20_core.gds`, `build/gds/lna20.gds`), extracts its core (`build/extracted/lna20_core.spice`) and composes it (`build/pex/lna20.spice`). It then runs `signoff` on both. A verdict of `SIGNOFF OPEN` means that nothing failed except the figures, cells and faults listed in `signoff/pending`, and only `SIGNOFF PASS` signs a block off.

`make setup` (run by both) creates `.venv` and installs the package with its dependencies from PyPI: numpy, scipy, optuna, pymoo, scikit-rf, jinja2, klayout, matplotlib and pytest. CI runs `.ci/run`, which checks the tools, calls `make setup` and `make test`, and prints the pending list.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every bench and model test |
| klayout | the kit's LVS deck on drawn spirals |
| magic, netgen | extraction and LVS inside `signoff` |
| signoff | the project's sign-off |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |

`signoff run signoff/NAME.toml` judges a block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every row, cell and fault of the specification that is not built yet. signoff prints a stretch row that is not reached as a note and takes no pending row under it, so each such row is listed under its own key, `release:BLOCK-stretch-ROW`, with its best figure. The row leaves the list once a signoff run reaches it.

## Make targets

| target | action |
|---|---|
| `spirals` | draws the test cell (`build/gds`), writes its schematics (`blocks/spirals`), runs the own layout rule, extracts `spirals_core` with `signoff extract` and composes `build/pex/spirals.spice` |
| `lna20` | renders `blocks/lna20/lna20.spice` from the template at `POINT` (default `blocks/lna20/sized.toml`, the sized point), then runs `lna20-pex` |
| `lna20-layout` | draws `build/gds/lna20_core.gds` and `build/gds/lna20.gds` from the committed `blocks/lna20/lna20.spice` with `layout/lna20_cell.py`, writes the straps to the spiral ports (`build/gds/lna20_straps.txt`), and runs the own layout rule on `lna20` |
| `lna20-pex` | `lna20-layout`, then Magic's extraction of `lna20_core` with wire resistance (`build/extracted/lna20_core.spice`), composed by `layout/compose.py` with the six spirals and each strap's partial inductance into `build/pex/lna20.spice`, the netlist that `signoff` simulates |
| `check` | `sieve-sizer check` of lna20 at `POINT`: the worst-case table at every corner and supply and temperature condition |
| `mc` | `sieve-sizer mc` of lna20 at `POINT` with `SAMPLES` mismatch samples (default 300) |
| `size` | `sieve-sizer size` of lna20 through the whole sieve from `START` (default `blocks/lna20/start.toml`) by the sizing recipe of `blocks/lna20/lna20.toml` with `SEED` (default 1), or by `DRIVER` with `BUDGET` candidates, written to `blocks/lna20/sized.toml`, or to `blocks/lna20/sized.infeasible.toml` when no candidate meets every binding row; `JOBS` sets the workers |
| `front` | draws noise figure against supply current from `blocks/lna20/sized.front.csv` to `doc/lna20_front.svg` with `perf/front.py`; `make size DRIVER=nsga2` writes that file, and the recipe writes none |
| `signoff` | `spirals` and `lna20`, then `signoff run` of both |
| `datasheet` | `lna20-pex`, then `signoff sim` of lna20's op, sp, noise and p1db benches with mismatch on the schematic and after extraction (`build/datasheet`), and `perf/corner_table.py` writes their figures at every corner to `doc/lna20_corners.rst`, naming the commit |
| `model` | regenerates `models/spiral.lib` from `sieve_sizer/spiral.py` |
| `fit` | refits the spiral model's coefficients (`sieve_sizer/spiral_fitted.py`) on the partial-inductance sum and the solver results in `models/em`, then runs `model` |
| `test` | `spirals` and `lna20-pex`, pytest, then `signoff run` of `signoff/spirals.toml` and `signoff/lna20.toml` |
| `clean` | removes `build` |
| `em` | installs the `em` extra (palace-solver, gds2palace, gmsh) into `.venv`, then solves every spiral listed in `layout/em.py` with Palace, one after another, and writes `models/em/NAME.csv` (`SPIRAL=NAME` solves one spiral, `MESH=1.5` writes `NAME_fine.csv` instead) |

`make em` solves one spiral at a time on 4 ranks, with the mesh plan described in `doc/spirals.rst` (Field solver). A run that Palace reports out of memory, or during which the machine's available memory falls below 1 GB, is stopped with a message that says so and writes no CSV. The runs of the current plan took the following on this 8-core, 24 GB machine while other work shared it.

| spiral | unknowns | ranks | meshing (s) | solve (s) | frequencies | peak (GB) |
|---|---|---|---|---|---|---|
| one_turn_150 (`--compare`) | 411,030 | 4 | 50 | 610 | 7 | 4.5 |
| one_turn_500 | 1,150,326 | 4 | 169 | 2375 | 7 | 12.0 |
| one_turn_70 | 227,178 | 4 | 22 | 321 | 7 | 2.5 |
| one_turn_50 | 170,856 | 4 | 18 | 237 | 7 | 1.9 |
| one_turn_300 | 703,966 | 4 | 87 | 1171 | 7 | 7.4 |
| one_turn_600 | 1,468,034 | 5 | 152 | 1346 | 4 | 15.4 |
| two_turn_700 | 565,574 | 5 | 76 | 643 | 7 | 6.3 |

CI runs no solver, and its tests read the committed results.

`sieve-sizer check SPEC --point POINT` simulates one point of a specification file at every corner and prints the worst value of each row with its corner, the CPU of each bench and sieve stage, and every figure (reference in `doc/sizer.rst`). `sieve-sizer netlist SPEC --point POINT -o FILE` writes the netlist that it simulates. `sieve-sizer mc SPEC --point POINT --samples N` runs the mismatch rows with seeds 1 to N. `sieve-sizer size SPEC --driver tpe|nsga2|polish|feasible --budget N --seed S` sizes the block and writes `sized.toml`, or `sized.infeasible.toml` beside it when no candidate meets every binding row, and `--driver recipe` runs the steps of the specification's `[[recipe]]` instead. A tpe study is named after the block and the seed and kept in SQLite (`build/studies/lna20-tpe-1.db` for seed 1). The same command resumes it where it stopped, even after Ctrl-C, as long as its inputs are unchanged, and refuses it otherwise, so that another `--seed` or removing the file starts afresh. `--storage postgresql://USER@HOST/DB` puts the study on a PostgreSQL server instead, which Optuna reaches through a driver such as psycopg2 that is not installed here. `perf/sizing.py` is the sizing benchmark (not run in CI). With `--driver nsga2` the front of noise figure against supply current is written beside the point file as `sized.front.csv`, `--around 0.1` draws the first population near `--start`, and `make front` draws the front of lna20 to `doc/lna20_front.svg` with `perf/front.py`. `python -m sieve_sizer.hand blocks/lna20/lna20.toml --point POINT` prints the hand estimate of gain, noise figure and S11, and with `--faults` the hand and sp bench figures under each planted LNA fault.

`layout/lna20_cell.py` draws lna20 from the rendered netlist, so a new point gives a new layout with no edit. Every device of `lna20_core` is a kit PCell (npn13G2, cmim, rppd) loaded from the PDK's SG13_dev library, each npn13G2 has a ptap1 substrate tie beside it, and the devices stand in one row, each under the spiral leads of its nets or beside the devices that share its nets. A device placed only through another device's nets (the first stage's feed xrs1 and bypass xcs1 beside xrl1) stands to the left of it, so that the device under the lead keeps its place. Each terminal rises on Metal2 into a channel of Metal3 tracks, one for each net's span, and each spiral lead drops on TopMetal2 to its own track. The spiral nets and the RF ports take the rows nearest the devices first, and the other nets fill the rows around them. A MIM above the kit's largest (5625 um2) is drawn as equal pieces. The spirals stand above the channel, spaced by the 1% coupling bound, and their shields and guard rings are drawn in the core. The ports are labelled on their Metal3 tracks, rfin, vcc and gnd at the left edge and rfout at the right. The generator writes each spiral port's strap as straight pieces with their layer, length and width: the TopMetal2 drop to the port's track, and for a signal net the track and the Metal2 stub out to the net's farthest terminal. The composer adds each strap's partial self-inductance, summed over its pieces, to the spiral's instance as `strap_la` and `strap_lb`, which the spiral model puts in series with its winding. The straps are zero in a schematic, where the model is the circuit it was without them.

The command `sieve-sizer spiral --inductance 500 --w 10 --turns 2` solves a spiral's inner diameter for a series inductance of 500 pH at 1 GHz and prints its pi model's inductance and Q at 20 GHz and its self-resonance at three corners. A corner whose self-resonance is below 20 GHz is marked `above SRF` in place of L and Q. `sieve-sizer --help` and the help of each command give every option.

## Layout

| path | content |
|---|---|
| `sieve_sizer/` | the sizer package and the spiral pi model |
| `layout/` | spiral generator, spirals test cell, lna20 layout generator, composer and the own layout rule |
| `blocks/` | schematics of each block, and for lna20 its specification file, template and starting point |
| `benches/` | ngspice decks, shared by the sizer and `signoff` |
| `models/spiral.lib` | generated model of the spirals, a pi circuit whose series branch is an R-L ladder |
| `models/em` | field-solver results of the spirals, generated by `make em` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `verify/` | the independent bench of lna20 and its own decks, which `make rebench` runs on the composed extraction (`build/pex/lna20.spice`) and compares with the last sign-off run; `make test` runs its short form, every row but ip1db |
| `doc/` | design review table, the sizer's reference, the independent bench's comparison (`lna20_rebench.rst`, generated), the lna20 schematic's datasheet and the spirals test cell's datasheet with the model's comparison against the solver |
| `tests/` | unit tests, `tests/cases` (inputs written here) and `tests/fixtures` (inputs taken from elsewhere) |
