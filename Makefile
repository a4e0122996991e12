CELL := passive_mixer
DESIGN := design/$(CELL).toml
LAYOUT_SOURCES := $(wildcard src/lemur_quad/layout/*.py) src/lemur_quad/netlist.py

# the tool and the post scripts run from the project's own environment, so nothing depends on what PATH holds
PYTHON ?= python3
VENV := build/venv
TOOL := $(VENV)/bin/lemur-quad
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all mixer venv size netlist fresh gds test pytest signoff signoff-$(CELL) signoff-ring_vco extract check prove corners vco-corners lo-path lut match-thesis package vco vco-cells vco-buffer clean

all: mixer

# the main job sizes the switches first; the design file is rewritten only when the sizes change
mixer: size
	$(MAKE) netlist gds
	signoff run signoff/$(CELL).toml

size: | $(TOOL)
	lemur-quad size $(DESIGN)

venv: $(TOOL)

$(TOOL): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and f"python 3.11 or newer is needed, {sys.executable} is {sys.version.split()[0]}")'
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

netlist: cells/$(CELL).spice fresh

# ci builds only this copy, so that the committed netlist is compared and never rewritten
fresh: build/cells/$(CELL).spice build/cells/ring_vco.spice

cells/$(CELL).spice: $(DESIGN) src/lemur_quad/netlist.py | $(TOOL)
	lemur-quad netlist $(DESIGN) -o $@

build/cells/$(CELL).spice: $(DESIGN) src/lemur_quad/netlist.py | $(TOOL)
	lemur-quad netlist $(DESIGN) -o $@

build/cells/ring_vco.spice: design/ring_vco.toml src/lemur_quad/netlist.py src/lemur_quad/ring_vco.py | $(TOOL)
	lemur-quad netlist design/ring_vco.toml -o $@

gds: build/gds/$(CELL).gds

build/gds/$(CELL).gds: $(DESIGN) $(LAYOUT_SOURCES) | $(TOOL)
	lemur-quad gds $(DESIGN) -o $@

# the mixer's extracted netlist, which loads the ring vco in its tuning bench
extract: build/extracted/$(CELL).spice

build/extracted/$(CELL).spice: build/gds/$(CELL).gds signoff/$(CELL).toml | $(TOOL)
	signoff extract signoff/$(CELL).toml

test: fresh gds pytest signoff check

pytest: | $(TOOL)
	python3 -m pytest -q tests

# the two blocks' sign-offs run side by side, each printed whole when it ends; the ring vco has no layout yet, so
# its run holds the tuning rows on the schematic, loaded with the mixer's extracted netlist
signoff:
	$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-$(CELL) signoff-ring_vco
	@echo; echo "== signoff/pending"; cat signoff/pending

signoff-$(CELL) signoff-ring_vco: build/extracted/$(CELL).spice
	signoff run signoff/$(@:signoff-%=%).toml

# the layout check of the built GDS, with the extracted netlist and the tt feedthrough record of the last signoff run
check: | $(TOOL)
	lemur-quad check --gds build/gds/$(CELL).gds --design $(DESIGN) \
	  --netlist build/signoff/$(CELL)/netlists/$(CELL).spice --record build/signoff/$(CELL)/spec/feedthrough/tt

# the model beside the benches: the schematic runs here, the extracted ones from the last whole signoff run
prove: | $(TOOL)
	signoff sim signoff/$(CELL).toml conversion two_tone compression --schematic --samples 0 --out build/prove_schematic
	lemur-quad prove --schematic build/prove_schematic --extracted build/signoff/$(CELL) \
	  --schematic-command "signoff sim signoff/$(CELL).toml conversion two_tone compression --schematic --samples 0" \
	  --extracted-command "signoff run signoff/$(CELL).toml"

# outside ci: the grid and the crossings on the extracted netlist, JOBS parallel runs (default 2) in each signoff sim
corners: gds | $(TOOL)
	python3 studies/corner_grid.py --jobs $(or $(JOBS),2)

# outside ci: the ring vco's whole tuning bench at the crossings and its code search over the grid with three
# resistor corners, at most JOBS parallel ngspice runs (default 2)
vco-corners: build/extracted/$(CELL).spice | $(TOOL)
	python3 studies/vco_corner_grid.py --jobs $(or $(JOBS),2)

lo-path: | $(TOOL)
	python3 studies/lo_path.py

# JOBS=n caps the parallel ngspice runs, which default to the core count
lut: | $(TOOL)
	lemur-quad lut $(if $(JOBS),--jobs $(JOBS))
	lemur-quad replica $(if $(JOBS),--jobs $(JOBS))

match-thesis: | $(TOOL)
	python3 studies/match_vs_thesis.py

# outside ci, after make mixer: the package bench on the extracted netlist of the last signoff run, with a fixed
# count of parallel ngspice runs (JOBS=n changes it)
package: | $(TOOL)
	lemur-quad package --jobs $(or $(JOBS),2)

# the ring vco on its schematic: sizing, netlist, and the tuning bench at the four sign-off corners
vco: build/extracted/$(CELL).spice | $(TOOL)
	lemur-quad size-vco design/ring_vco.toml
	lemur-quad netlist design/ring_vco.toml -o cells/ring_vco.spice
	$(MAKE) build/cells/ring_vco.spice
	signoff sim signoff/ring_vco.toml tuning --schematic $(if $(JOBS),-j $(JOBS))

# the unloaded delay cells and the whole block at the ends of its range, which calibrate the sizing model
vco-cells: | $(TOOL)
	python3 studies/vco_cells.py $(if $(JOBS),--jobs $(JOBS)) --commit $$(git rev-parse --short HEAD)

# outside ci: the candidate output chains of the ring vco through the tuning bench at the four corners, JOBS parallel
# runs (default 2)
vco-buffer: | $(TOOL)
	python3 studies/vco_buffer.py --jobs $(or $(JOBS),2)

clean:
	rm -rf build
