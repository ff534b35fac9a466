# Angler build and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
JOBS ?= 2
SAMPLES ?= 300
CONFIGS := primitives vco

# sign-off's post scripts call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all layouts area bench cv-table check test signoff pending check-enclosure check-duplicates lef mc buffer stage picture plots characterise clean

all: layouts area

$(INSTALLED): pyproject.toml
	@echo "== python environment in $(VENV)"
	test -x $(PYTHON) || python3.11 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

layouts: $(INSTALLED)
	@echo "== drawing every changed cell and writing its netlist"
	$(PYTHON) -m angler build --jobs $(JOBS)

area: layouts
	@echo "== area of every built cell"
	$(PYTHON) -m angler area

# rewrite the generated bench decks after a change to designs/
bench: $(INSTALLED)
	$(PYTHON) -m angler bench

# copy the LEF abstracts that make has written under build/lef/ into lef/ for a commit;
# make itself never writes into lef/
lef: layouts
	cp build/lef/*.lef lef/

# rewrite the committed C-V table of one 2/0.5 varactor half
cv-table: $(INSTALLED)
	$(PYTHON) -m angler.sizing.varactor doc/varactor_cv.csv

# the longer mismatch run of the VCO, outside CI; the summary goes to build/mc/summary.md
mc: layouts
	@echo "== $(SAMPLES) mismatch samples of the VCO at tt"
	signoff sim signoff/vco.toml kfmc --corner tt --samples $(SAMPLES) --out build/mc
	$(PYTHON) -m angler.measure.vco_mc build/mc/spec/kfmc --out build/mc/summary.md

# the VCO's buffer alone, driven by three shapes of differential input at each corner
buffer: layouts
	$(PYTHON) -m angler.measure.vco_buffer --out build/buffer

# output capacitance and simulation speed of the extracted stage cells, outside CI
stage: layouts
	$(PYTHON) -m angler.measure.stage --out build/stage

# rewrite the committed picture of the plain stage
picture: layouts
	$(PYTHON) doc/render_stage.py

# rewrite the committed tuning curves (doc/vco_curves.csv) and their plots from the last
# sign-off run of the VCO in build/signoff/vco, outside CI
plots: $(INSTALLED)
	$(PYTHON) -m angler.measure.vco_curves --jobs $(JOBS)
	$(PYTHON) doc/plot_vco.py

# sign-off's long form of the VCO at every corner, outside CI; writes doc/vco_pvt.md
characterise: all
	$(PYTHON) -m angler.measure.long_form

check-enclosure: $(INSTALLED)
	@echo "== guard-ring enclosure of every cell that declares a ring"
	$(PYTHON) -m angler check-enclosure --all

check-duplicates: $(INSTALLED)
	@echo "== no two cells of one built GDS alike"
	$(PYTHON) -m angler check-duplicates build/gds/*.gds

signoff: $(INSTALLED)
	@for config in $(CONFIGS); do \
		echo "== signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml || exit 1; \
	done

test: $(INSTALLED)
	@echo "== unit tests"
	$(PYTHON) -m pytest

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# sign-off runs first, because some tests read its report
check: all
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory check-enclosure || status=1; \
	$(MAKE) --no-print-directory check-duplicates || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
