PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS ?=
IPOLATE = PYTHONPATH=$(CURDIR) $(PYTHON) -m ipolate

export PYTHONPATH := $(CURDIR)

.PHONY: install test extract library sample remeasure-sample path dcalc study study-sample bench signoff ci

# SET-UP
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet ".[test]"
	mkdir -p build && touch $@

install: build/.installed

# TESTS
test: install extract
	$(PYTHON) -m pytest -q

# CHARACTERISATION
extract: install
	$(IPOLATE) extract -j $(JOBS)

library: extract
	$(IPOLATE) library -j $(JOBS) $(CELLS)

sample: extract
	$(IPOLATE) sample -j $(JOBS)

remeasure-sample:
	$(IPOLATE) remeasure sample --out liberty

# GATES AND FIGURES
path: extract
	$(IPOLATE) path

dcalc:
	$(IPOLATE) dcalc -j $(JOBS) $(CELLS)

study: extract
	$(IPOLATE) study -j $(JOBS) --report reports/study.md

study-sample: extract
	$(IPOLATE) study --sample -j $(JOBS)

bench:
	$(IPOLATE) bench sample

signoff:
	signoff run signoff/ipolate.toml

ci:
	bash .ci/run
