VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
KIT ?= sky130A
CELLS := input_pair chopper_in
SOURCES := $(wildcard saa_size/*.py saa_size/layout/*.py)

NETLISTS := $(CELLS:%=cells/$(KIT)/%.spice)
GDS := $(CELLS:%=build/$(KIT)/gds/%.gds)
LEF := $(CELLS:%=build/$(KIT)/lef/%.lef)

.PHONY: all install netlists gds lef views test signoff clean
.DELETE_ON_ERROR:

all: netlists gds lef

install:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt

netlists: $(NETLISTS)
gds: $(GDS)
lef: $(LEF)

cells/$(KIT)/%.spice: $(SOURCES)
	$(PYTHON) -m saa_size.build netlist --kit $(KIT) --cell $* --out $@

build/$(KIT)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m saa_size.build gds --kit $(KIT) --cell $* --out $@

build/$(KIT)/lef/%.lef: build/$(KIT)/gds/%.gds $(SOURCES)
	$(PYTHON) -m saa_size.build lef --kit $(KIT) --cell $* --gds $< --out $@

# copies the built LEF over the committed one, after a layout change
views: $(LEF)
	cp $(LEF) cells/$(KIT)/

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/chopamp_sky130.toml

clean:
	rm -rf build
