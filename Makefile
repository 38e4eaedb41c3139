PYTHON := .venv/bin/python
SETUP := .venv/.installed
EM_SETUP := .venv/.em-installed
SPIRAL ?=
MESH ?=
# the point whose schematic is committed and signed off
POINT ?= blocks/lna20/sized.toml
SAMPLES ?= 300
DRIVER ?= tpe
BUDGET ?= 3000
SEED ?= 1
AROUND ?=

.PHONY: all setup spirals lna20 check mc size front model fit signoff rebench test em clean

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

# the schematic of lna20 rendered at POINT; the committed copy is the start point's
lna20: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli netlist blocks/lna20/lna20.toml --point $(POINT) -o blocks/lna20/lna20.spice

# the worst-case table of POINT at every corner and supply and temperature condition
check: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli check blocks/lna20/lna20.toml --point $(POINT)

# mismatch samples of POINT for the rows that ask for them, seeds 1 to SAMPLES
mc: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli mc blocks/lna20/lna20.toml --point $(POINT) --samples $(SAMPLES)

# lna20 sized through the whole sieve from POINT, written to blocks/lna20/sized.toml
size: $(SETUP)
	$(PYTHON) -m sieve_sizer.cli size blocks/lna20/lna20.toml --driver $(DRIVER) --budget $(BUDGET) --seed $(SEED) \
		--start $(POINT) $(if $(AROUND),--around $(AROUND))

# noise figure against supply current of the last nsga2 sizing run, drawn from its front
front: $(SETUP)
	$(PYTHON) perf/front.py blocks/lna20/sized.front.csv -o doc/lna20_front.svg

signoff: spirals lna20
	signoff run signoff/spirals.toml
	signoff run signoff/lna20.toml

# the independent bench of lna20 at every corner and condition, against the last signoff run
rebench: $(SETUP)
	$(PYTHON) verify/rebench.py --netlist schematic=blocks/lna20/lna20.spice --report doc/lna20_rebench.rst

test: spirals
	$(PYTHON) -m pytest -q -rx
	signoff run signoff/spirals.toml
	signoff run signoff/lna20.toml
	$(PYTHON) verify/rebench.py --short --netlist schematic=blocks/lna20/lna20.spice

$(EM_SETUP): pyproject.toml $(SETUP)
	$(PYTHON) -m pip install --quiet -e ".[em]"
	touch $@

# Palace runs one spiral at a time because a run peaks at up to 15 GB (19 GB at MESH=1.5).
# The palace-solver wheel carries its own MPICH launcher, so nothing is needed from apt.
em: $(EM_SETUP)
	for name in $(or $(SPIRAL),$$($(PYTHON) -m layout.em --list)); do \
		$(PYTHON) -m layout.em $$name $(if $(MESH),--mesh $(MESH)) || exit 1; \
	done

clean:
	rm -rf build
