# The ling cell library for IHP SG13G2

PYTHON ?= python3
VENV ?= .venv
RUN = $(VENV)/bin/python
SIGNOFF ?= signoff
WORKERS ?= 2

SOURCES = $(wildcard ling/*.py)
DRAWN = build/gds/.drawn
EXTRACTED = build/extracted/.extracted
VIEWS = build/.views
DRAW = $(RUN) -m ling.generate cells && touch $(DRAWN)

.PHONY: all venv cells extract views signoff test clean

all: signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layouts and schematics, always drawn anew
cells: venv
	$(DRAW)

$(DRAWN): $(VENV)/installed $(SOURCES)
	$(DRAW)

# the netlists that characterisation and signoff simulate
extract: $(EXTRACTED)

$(EXTRACTED): $(DRAWN) signoff/ling.toml
	$(SIGNOFF) extract signoff/ling.toml
	touch $@

# LEF, Verilog and Liberty
views: $(VIEWS)

$(VIEWS): $(EXTRACTED)
	$(RUN) -m ling.generate views --workers $(WORKERS)
	touch $@

signoff: $(VIEWS)
	$(SIGNOFF) run signoff/ling.toml

test: venv
	$(RUN) -m pytest -q tests

clean:
	rm -rf build
