VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
TOOL := $(VENV)/bin/saa-size
KIT ?= sky130A
SPEC ?= spec/chopamp.toml
SIZING ?= build/$(KIT)/chopamp/sizing.json
SIGNOFF_REPORT := build/signoff/chopamp_sky130/report.json
CELLS := input_pair chopper_in chopper_fold chopper_load clock_gen bias_gm folded_cascode chopamp
DRAWN := input_pair chopper_in
SOURCES := $(wildcard saa_size/*.py saa_size/layout/*.py saa_size/schematic/*.py)
TABLE_KITS := sky130A ihp-sg13g2
TABLE_SOURCES := saa_size/tables.py saa_size/raw.py saa_size/kits.py saa_size/netlist.py saa_size/devices.py saa_size/files.py saa_size/spice.py
FIT_SOURCES := saa_size/mismatch.py $(TABLE_SOURCES)
FIT_LENGTHS := 5
BENCH_CORE ?= $(shell $(PYTHON) -c "import os; print(min(os.sched_getaffinity(0)))" 2>/dev/null || echo 0)

NETLISTS := $(CELLS:%=cells/$(KIT)/%.spice)
GDS := $(DRAWN:%=build/$(KIT)/gds/%.gds)
LEF := $(DRAWN:%=build/$(KIT)/lef/%.lef)
BENCHES := benches/$(KIT)/bias.spice

.PHONY: all install chopamp views-from-sizing netlists gds lef benches views tables cases fits update-fits test signoff crossings offsets bench-sizing profile-sizing clean
.DELETE_ON_ERROR:

all: netlists gds lef benches

install: $(TOOL)

$(TOOL): requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

# sizes every device and prints the figures, then builds the views through views-from-sizing
chopamp: build/tables/$(KIT)/index.toml | $(TOOL)
	$(TOOL) chopamp $(SPEC) --kit $(KIT) --objective area --out $(SIZING)

$(SIZING): $(SPEC) $(SOURCES) build/tables/$(KIT)/index.toml | $(TOOL)
	$(TOOL) chopamp $(SPEC) --kit $(KIT) --objective area --out $@ --no-make

views-from-sizing: netlists gds lef benches
netlists: $(NETLISTS)
gds: $(GDS)
lef: $(LEF)
benches: $(BENCHES)

cells/$(KIT)/%.spice: $(SIZING) $(SOURCES)
	$(PYTHON) -m saa_size.build netlist --kit $(KIT) --cell $* --sizing $(SIZING) --out $@

build/$(KIT)/gds/%.gds: $(SIZING) $(SOURCES)
	$(PYTHON) -m saa_size.build gds --kit $(KIT) --cell $* --sizing $(SIZING) --out $@

benches/$(KIT)/bias.spice: $(SIZING) $(SOURCES)
	$(PYTHON) -m saa_size.bias $(SIZING) $@ --kit $(KIT)

build/$(KIT)/lef/%.lef: build/$(KIT)/gds/%.gds $(SOURCES)
	$(PYTHON) -m saa_size.build lef --kit $(KIT) --cell $* --gds $< --out $@

tables: $(TABLE_KITS:%=build/tables/%/index.toml)

build/tables/%/index.toml: $(TABLE_SOURCES) | $(TOOL)
	$(TOOL) tables --kit $*

fits: $(TABLE_KITS:%=build/mismatch/%/mismatch.toml)

build/mismatch/%/mismatch.toml: $(FIT_SOURCES) | $(TOOL)
	$(TOOL) fit-mismatch --kit $* --lengths $(FIT_LENGTHS) --out $@

# copies the rebuilt fits over the committed ones, after a change of the fit
update-fits: fits
	for kit in $(TABLE_KITS); do cp build/mismatch/$$kit/mismatch.toml tables/$$kit/ || exit 1; done

# rebuilds the reduced tables that the unit tests read
cases:
	for kit in $(TABLE_KITS); do \
		$(TOOL) tables --kit $$kit --grid reduced --no-plots --out tests/cases/tables/$$kit || exit 1; \
	done

# copies the built LEF over the committed one, after a layout change
views: $(LEF)
	cp $(LEF) cells/$(KIT)/

# builds what the tests read, the tables and fits of both kits, the views of the sizing and the
# sign-off run, whose chop samples tests/test_window.py holds
test: tables fits all $(SIGNOFF_REPORT) | $(TOOL)
	$(PYTHON) -m pytest -q tests

# a FAIL verdict does not stop make, since the tests then judge the runs that it wrote
$(SIGNOFF_REPORT): $(SIZING) | all
	-signoff run signoff/chopamp_sky130.toml

signoff: all
	signoff run signoff/chopamp_sky130.toml

# runs ac, nodes, bias and clock once at every corner of the grid and writes doc/crossings.md, outside
# CI, where signoff run judges the rows at the corners of the sign-off configuration
crossings: all
	$(PYTHON) -m saa_size.crossings --kit $(KIT)

# writes doc/offset.md, the offset predictions beside the sign-off run's Monte Carlo, which CI
# does not rebuild, since tests/test_offset_prediction.py holds the same figures
offsets: $(SIGNOFF_REPORT)
	$(PYTHON) -m saa_size.report offsets build/signoff/chopamp_sky130 $(SIZING) > build/offset.md
	mv build/offset.md doc/offset.md

# times the sizing on one core beside one chop transient at tt, which CI does not run, since a time
# is a figure of the machine and gates nothing
bench-sizing: all | $(TOOL)
	OMP_NUM_THREADS=1 taskset -c $(BENCH_CORE) $(PYTHON) -m saa_size.benchmark time --kit $(KIT) --spec $(SPEC) --sizing $(SIZING)

# the same sizing under cProfile, with the functions that hold its time
profile-sizing: build/tables/$(KIT)/index.toml | $(TOOL)
	OMP_NUM_THREADS=1 taskset -c $(BENCH_CORE) $(PYTHON) -m saa_size.benchmark profile --kit $(KIT) --spec $(SPEC)

clean:
	rm -rf build
