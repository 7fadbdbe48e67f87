# The ling cell library for IHP SG13G2

PYTHON ?= python3
VENV ?= .venv
RUN = $(VENV)/bin/python
SIGNOFF ?= signoff
WORKERS ?= 2

CELL_SOURCES = $(wildcard ling/*.py)

.PHONY: all venv cells extract views signoff test clean

all: views signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layouts and schematics
cells: venv
	$(RUN) -m ling.generate cells

# the netlists that characterisation and signoff simulate
extract: cells
	$(SIGNOFF) extract signoff/ling.toml

# LEF, Verilog and Liberty
views: extract
	$(RUN) -m ling.generate views --workers $(WORKERS)

signoff: views
	$(SIGNOFF) run signoff/ling.toml

test: venv
	$(RUN) -m pytest -q tests

clean:
	rm -rf build
