CELL := passive_mixer
DESIGN := design/$(CELL).toml
LAYOUT_SOURCES := $(wildcard src/lemur_quad/layout/*.py) src/lemur_quad/netlist.py

.PHONY: all mixer netlist fresh gds test pytest signoff lo-path clean

all: mixer

mixer: netlist gds
	signoff run signoff/$(CELL).toml

netlist: cells/$(CELL).spice fresh

# ci builds only this copy, so that the committed netlist is compared and never rewritten
fresh: build/cells/$(CELL).spice

cells/$(CELL).spice: $(DESIGN) src/lemur_quad/netlist.py
	lemur-quad netlist $(DESIGN) -o $@

build/cells/$(CELL).spice: $(DESIGN) src/lemur_quad/netlist.py
	lemur-quad netlist $(DESIGN) -o $@

gds: build/gds/$(CELL).gds

build/gds/$(CELL).gds: $(DESIGN) $(LAYOUT_SOURCES)
	lemur-quad gds $(DESIGN) -o $@

test: fresh gds pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run signoff/$(CELL).toml
	@echo; echo "== signoff/pending"; cat signoff/pending

lo-path:
	python3 studies/lo_path.py

clean:
	rm -rf build
