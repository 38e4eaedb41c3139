PYTHON := .venv/bin/python
SETUP := .venv/.installed

.PHONY: all setup spirals model signoff test clean

all: spirals
	signoff run signoff/spirals.toml

setup: $(SETUP)

$(SETUP): pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

model: $(SETUP)
	$(PYTHON) -m sieve_sizer.spiral models/spiral.lib

# layout, schematics, Magic's extraction of the core and the composed netlist
spirals: $(SETUP)
	$(PYTHON) -m layout.spirals_cell --gds build/gds --schematic blocks/spirals
	$(PYTHON) -m layout.rules build/gds/spirals.gds
	signoff extract signoff/spirals.toml spirals_core
	$(PYTHON) -m layout.compose --core-netlist build/extracted/spirals_core.spice --core spirals_core \
		--schematic blocks/spirals/spirals.spice --top spirals -o build/pex/spirals.spice

signoff: spirals
	signoff run signoff/spirals.toml

test: spirals
	$(PYTHON) -m pytest -q
	signoff run signoff/spirals.toml

clean:
	rm -rf build
