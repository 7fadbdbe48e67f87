# The ling cell library for IHP SG13G2

PYTHON ?= python3
VENV ?= .venv
RUN = $(VENV)/bin/python
SIGNOFF ?= signoff
WORKERS ?= 2

# the pictures and the comparison draw nothing that the flow reads
SOURCES = $(filter-out ling/pictures.py ling/compare.py,$(wildcard ling/*.py))
DRAWN = build/gds/.drawn
EXTRACTED = build/extracted/.extracted
KIT = build/kit/.extracted
VIEWS = build/.views
BLOCK = build/block/.routed
export FLOW_HOME ?= /opt/orfs/flow
# one string hash order, so that every build draws the same GDS
export PYTHONHASHSEED = 0
DRAW = $(RUN) -m ling.generate cells && touch $(DRAWN)

VIEW_KINDS = cells lef lib verilog

.PHONY: all help venv cells extract views update-views block pins pins-platform comparison pictures doc-pictures signoff test clean

all: signoff ## everything below up to signoff run, as on a fresh clone

help: ## this list
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z-]+):.*## (.*)/\1\t\2/' | expand -t 16

venv: $(VENV)/installed ## the Python packages of requirements.txt, in .venv

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: venv ## every layout and schematic, drawn anew
	$(DRAW)

$(DRAWN): $(VENV)/installed $(SOURCES)
	$(DRAW)

# the netlists that characterisation and signoff simulate, and the kit
# cells that Yosys and ABC map each cell's function onto, for the comparison
extract: $(EXTRACTED) $(KIT) ## netlists of our cells and of the kit cells they are compared with

$(EXTRACTED): $(DRAWN) signoff/ling.toml
	$(SIGNOFF) extract signoff/ling.toml
	touch $@

$(KIT): $(VENV)/installed ling/compare.py ling/library.py signoff/ling.toml
	$(RUN) -m ling.compare kit
	touch $@

views: $(VIEWS) ## LEF, Verilog and Liberty, by characterisation

$(VIEWS): $(EXTRACTED)
	$(RUN) -m ling.generate views --workers $(WORKERS)
	touch $@

# Copy the fresh views over the committed ones, when a change is meant.
# signoff's rebuilt check compares the two.
update-views: $(VIEWS) ## copy the fresh views over the committed ones
	for kind in $(VIEW_KINDS); do rm -f $$kind/*.*; cp build/$$kind/*.* $$kind/; done

# the routed test block, by OpenROAD-flow-scripts in its own folder, on the
# views just written, and its pin access, counted once for signoff's bench pins
block: $(BLOCK) ## the routed test block and its pin-access count

$(BLOCK): $(VIEWS) $(wildcard flow/*.py flow/*.mk flow/*.tcl flow/*.sdc)
	rm -rf build/block
	$(RUN) -m flow.chain_block write build/block
	cd build/block && $(MAKE) --file=$(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/build/block WORKERS=$(WORKERS) > flow.log 2>&1 || { tail -n 30 flow.log; exit 1; }
	$(RUN) -m flow.chain_block check build/block --def build/block/results/ihp-sg13g2/ling_test_block/base/6_final.def
	$(RUN) -m flow.pin_access measure --threads $(WORKERS)
	touch $@

# pin access on the routed block counted again, and the figures of signoff's bench pins
pins: $(BLOCK) ## count pin access again and print the figures of the bench pins
	$(RUN) -m flow.pin_access measure --threads $(WORKERS)
	$(RUN) -m flow.pin_access check

# the same, and again under the platform's own track file at every phase.
# About two hours of one core's time, so CI leaves it out.
PLATFORM_TRACKS = $(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

pins-platform: $(BLOCK) ## the same under the platform's tracks at every phase, about 2 h of one core
	$(RUN) -m flow.pin_access measure --threads $(WORKERS) --platform-tracks $(PLATFORM_TRACKS)
	$(RUN) -m flow.pin_access check

# our cells against their kit equivalents, as signoff's compare benches run
# them, and the tables of the comparison notes in build/compare/report.md
COMPARE_BENCHES = compare_pg compare_h compare_mand compare_sumsel

comparison: $(VIEWS) $(KIT) ## our cells against the kit's, simulated again, into build/compare/report.md
	for bench in $(COMPARE_BENCHES); do $(SIGNOFF) sim signoff/ling.toml $$bench || exit 1; done
	$(RUN) -m ling.compare report

pictures: $(DRAWN) $(BLOCK) ## PNG of every cell and of the routed block in the kit's colours, in build/pictures
	$(RUN) -m ling.pictures cells
	$(RUN) -m ling.pictures block

doc-pictures: $(DRAWN) ## the small cell pictures of doc/cells.md, committed in doc/pictures
	$(RUN) -m ling.pictures doc

signoff: $(VIEWS) $(BLOCK) $(KIT) ## signoff run signoff/ling.toml
	$(SIGNOFF) run signoff/ling.toml

# The tests read the extracted netlists, the screen and Liberty of the
# characterisation and the routed block, so those are built first.
test: $(VIEWS) $(BLOCK) ## our own tests, after what they read is built
	$(RUN) -m pytest -q tests

clean: ## remove build/
	rm -rf build
