PYTHON := .venv/bin/python
SETUP := .venv/.installed
EM_SETUP := .venv/.em-installed
SPIRAL ?=
MESH ?=
# the point whose schematic is committed and signed off
POINT ?= blocks/lna20/sized.toml
SAMPLES ?= 300
DRIVER ?= recipe
BUDGET ?=
SEED ?= 1
AROUND ?=
JOBS ?=
# the point that make size starts from
START ?= blocks/lna20/start.toml

.PHONY: all setup spirals lna20 lna20-layout lna20-pex check mc size front model fit signoff rebench test em clean

all: spirals lna20
	signoff run signoff/spirals.toml
	signoff run signoff/lna20.toml

setup: $(SETUP)

$(SETUP): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

model: $(SETUP)
	$(PYTHON) -m sieve_sizer.spiral models/spiral.lib

fit: $(SETUP)
	$(PYTHON) -m sieve_sizer.spiral_fit
	$(PYTHON) -m sieve_sizer.spiral models/spiral.lib

# layout, schematics, Magic's extraction of the core and the composed netlist
spirals: $(SETUP)
	$(PYTHON) -m layout.spirals_cell --gds build/gds --schematic blocks/spirals
	$(PYTHON) -m layout.rules build/gds/spirals.gds
	signoff extract signoff/spirals.toml spirals_core
	$(PYTHON) -m layout.compose --core-netlist build/extracted/spirals_core.spice --core spirals_core \
		--schematic blocks/spirals/spirals.spice --top spirals -o build/pex/spirals.spice

# the schematic of lna20 rendered at POINT, its layout and its composed extraction; the committed
# schematic is the sized point's
lna20: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli netlist blocks/lna20/lna20.toml --point $(POINT) -o blocks/lna20/lna20.spice
	$(MAKE) lna20-pex

# lna20_core and lna20 drawn from the committed schematic, and the own layout rule on the top cell
lna20-layout: $(SETUP)
	$(PYTHON) -m layout.lna20_cell --netlist blocks/lna20/lna20.spice --gds build/gds
	$(PYTHON) -m layout.rules build/gds/lna20.gds

# Magic's extraction of lna20_core with wire resistance, composed with the six spirals and the
# partial inductance of each strap to their ports
lna20-pex: lna20-layout
	signoff extract signoff/lna20.toml lna20_core
	$(PYTHON) -m layout.compose --core-netlist build/extracted/lna20_core.spice --core lna20_core \
		--schematic blocks/lna20/lna20.spice --top lna20 --straps build/gds/lna20_straps.txt -o build/pex/lna20.spice

# the worst-case table of POINT at every corner and supply and temperature condition
check: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli check blocks/lna20/lna20.toml --point $(POINT)

# mismatch samples of POINT for the rows that ask for them, seeds 1 to SAMPLES
mc: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli mc blocks/lna20/lna20.toml --point $(POINT) --samples $(SAMPLES)

# lna20 sized through the whole sieve from START by the recipe of its specification, or by
# DRIVER with BUDGET, written to blocks/lna20/sized.toml
size: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli size blocks/lna20/lna20.toml --driver $(DRIVER) $(if $(BUDGET),--budget $(BUDGET)) \
		--seed $(SEED) --start $(START) $(if $(AROUND),--around $(AROUND)) $(if $(JOBS),--jobs $(JOBS))

# noise figure against supply current of the last nsga2 sizing run, drawn from its front
front: $(SETUP)
	$(PYTHON) perf/front.py blocks/lna20/sized.front.csv -o doc/lna20_front.svg

# the datasheet's table of every row at every corner (doc/lna20_corners.rst), from signoff's simulations of
# the committed schematic and of its composed extraction; signoff sim exits 1 when a row misses, which the
# table shows, so its status is not taken, and the table refuses a figure that the run did not write into
# its folder, which signoff empties first
datasheet: lna20-pex
	-signoff sim signoff/lna20.toml op sp noise p1db --schematic -j $(or $(JOBS),3) --out build/datasheet/schematic
	-signoff sim signoff/lna20.toml op sp noise p1db -j $(or $(JOBS),3) --out build/datasheet/extracted
	$(PYTHON) perf/corner_table.py build/datasheet/schematic/spec/values.csv build/datasheet/extracted/spec/values.csv \
		--run "make datasheet at commit $$(git describe --always --dirty --abbrev=7)" -o doc/lna20_corners.rst

signoff: spirals lna20
	signoff run signoff/spirals.toml
	signoff run signoff/lna20.toml

# the independent bench of lna20's composed extraction at every corner and condition, against the last
# signoff run
rebench: $(SETUP)
	$(PYTHON) verify/rebench.py --netlist layout=build/pex/lna20.spice --report doc/lna20_rebench.rst

test: spirals lna20-pex
	$(PYTHON) -m pytest -q -rx
	signoff run signoff/spirals.toml
	signoff run signoff/lna20.toml
	$(PYTHON) verify/rebench.py --short --netlist layout=build/pex/lna20.spice

$(EM_SETUP): pyproject.toml $(SETUP)
	$(PYTHON) -m pip install --quiet -e ".[em]"
	touch $@

# Palace runs one spiral at a time because a run peaks at up to 15.4 GB (one_turn_600 on 5 ranks).
# The palace-solver wheel carries its own MPICH launcher, so nothing is needed from apt.
em: $(EM_SETUP)
	for name in $(or $(SPIRAL),$$($(PYTHON) -m layout.em --list)); do \
		$(PYTHON) -m layout.em $$name $(if $(MESH),--mesh $(MESH)) || exit 1; \
	done

clean:
	rm -rf build
