# Angler build and sign-off

PYTHON ?= python3
JOBS ?= 2
CONFIGS := primitives

.PHONY: all layouts area bench check test signoff pending check-enclosure clean

all: layouts area

layouts:
	@echo "== drawing every cell and writing its netlist"
	$(PYTHON) -m angler build --jobs $(JOBS)

area:
	@echo "== area of every built cell"
	$(PYTHON) -m angler area

# rewrite the generated bench decks after a change to designs/
bench:
	$(PYTHON) -m angler bench

check-enclosure:
	@echo "== guard-ring enclosure of every cell that declares a ring"
	$(PYTHON) -m angler check-enclosure --all

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml || exit 1; \
	done

test:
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
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# rewrite the committed C-V table of one 2/0.5 varactor half
.PHONY: cv-table
cv-table:
	$(PYTHON) -m angler.sizing.varactor doc/varactor_cv.csv
