VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
KIT ?= sky130A
CELLS := input_pair chopper_in
SOURCES := $(wildcard saa_size/*.py saa_size/layout/*.py)
TABLE_KITS := sky130A ihp-sg13g2
TABLE_SOURCES := saa_size/tables.py saa_size/raw.py saa_size/kits.py saa_size/netlist.py saa_size/devices.py saa_size/files.py saa_size/spice.py
FIT_SOURCES := saa_size/mismatch.py saa_size/raw.py saa_size/kits.py saa_size/netlist.py saa_size/devices.py saa_size/files.py saa_size/spice.py
FIT_PAIRS := 8

NETLISTS := $(CELLS:%=cells/$(KIT)/%.spice)
GDS := $(CELLS:%=build/$(KIT)/gds/%.gds)
LEF := $(CELLS:%=build/$(KIT)/lef/%.lef)

.PHONY: all install netlists gds lef views tables cases fits update-fits test signoff clean
.DELETE_ON_ERROR:

all: netlists gds lef

install:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .

netlists: $(NETLISTS)
gds: $(GDS)
lef: $(LEF)

cells/$(KIT)/%.spice: $(SOURCES)
	$(PYTHON) -m saa_size.build netlist --kit $(KIT) --cell $* --out $@

build/$(KIT)/gds/%.gds: $(SOURCES)
	$(PYTHON) -m saa_size.build gds --kit $(KIT) --cell $* --out $@

build/$(KIT)/lef/%.lef: build/$(KIT)/gds/%.gds $(SOURCES)
	$(PYTHON) -m saa_size.build lef --kit $(KIT) --cell $* --gds $< --out $@

tables: $(TABLE_KITS:%=build/tables/%/index.toml)

build/tables/%/index.toml: $(TABLE_SOURCES)
	$(VENV)/bin/saa-size tables --kit $*

fits: $(TABLE_KITS:%=build/mismatch/%/mismatch.toml)

build/mismatch/%/mismatch.toml: $(FIT_SOURCES)
	$(VENV)/bin/saa-size fit-mismatch --kit $* --pairs $(FIT_PAIRS) --out $@

# copies the rebuilt fits over the committed ones, after a change of the fit
update-fits: fits
	for kit in $(TABLE_KITS); do cp build/mismatch/$$kit/mismatch.toml tables/$$kit/ || exit 1; done

# rebuilds the reduced tables that the unit tests read
cases:
	for kit in $(TABLE_KITS); do \
		$(VENV)/bin/saa-size tables --kit $$kit --grid reduced --no-plots --out tests/cases/tables/$$kit || exit 1; \
	done

# copies the built LEF over the committed one, after a layout change
views: $(LEF)
	cp $(LEF) cells/$(KIT)/

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/chopamp_sky130.toml

clean:
	rm -rf build
