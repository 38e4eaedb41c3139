# sieve-sizer

sieve-sizer sizes transistor-level RF blocks on IHP SG13G2 against a specification file. It renders a netlist for each candidate, simulates it with batch ngspice over the specification's corners, keeps the worst corner of every row, and drives that loop with Optuna, pymoo NSGA-II and SciPy. The blocks it sizes are laid out with the kit's PCells and the tool's own octagonal spirals, extracted, and signed off. The first block is lna20, a 19.7 to 21 GHz two-stage cascode LNA. The first cell built is the spirals test cell, which proves the spiral generator, its pi model and the composed extraction before the LNA depends on them.

## Set-up

On a fresh machine with the tools below on PATH, two commands do everything:

```
make          # builds the default block (today the spirals test cell) and signs it off
make test     # the tests, then the sign-off of the spirals test cell
```

`make setup` (run by both) creates `.venv` and installs the package with its dependencies from PyPI: numpy, scipy, optuna, pymoo, scikit-rf, jinja2, klayout, matplotlib and pytest. Every package named in the plan is served under its own name, so none had to be replaced. CI runs `.ci/run`, which checks the tools, calls `make setup` and `make test`, and prints the pending list.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every bench and model test |
| klayout | the kit's LVS deck on drawn spirals |
| magic, netgen | extraction and LVS inside `signoff` |
| signoff | the project's sign-off |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |

`signoff run signoff/NAME.toml` judges a block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also lists every row, cell and fault of the specification that is not built yet.

## Make targets

| target | action |
|---|---|
| `spirals` | draws the test cell (`build/gds`), writes its schematics (`blocks/spirals`), runs the own layout rule, extracts `spirals_core` with `signoff extract` and composes `build/pex/spirals.spice` |
| `signoff` | `spirals`, then `signoff run signoff/spirals.toml` |
| `model` | regenerates `models/spiral.lib` from `sieve_sizer/spiral.py` |
| `test` | `spirals`, pytest, then `signoff run signoff/spirals.toml` |

The command `sieve-sizer spiral --inductance 500 --w 10 --turns 2` solves a spiral's inner diameter and prints its pi model's inductance, Q and self-resonance at three corners.

## Layout

| path | content |
|---|---|
| `sieve_sizer/` | the sizer package and the spiral pi model |
| `layout/` | spiral generator, test cell, composer and the own layout rule |
| `blocks/` | schematics of each block |
| `benches/` | ngspice decks, shared by the sizer and `signoff` |
| `models/spiral.lib` | generated pi model of the spirals |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review table |
| `tests/` | unit tests, `tests/cases` (inputs written here) and `tests/fixtures` (inputs taken from elsewhere) |
