PYTHON ?= python3
JOBS ?= $(shell nproc)
CELLS ?=
IPOLATE = PYTHONPATH=$(CURDIR) $(PYTHON) -m ipolate

export PYTHONPATH := $(CURDIR)

.PHONY: install test extract models library sample remeasure-sample path timed dcalc abc map study study-sample trees tree-gate routed-nets bench consistency signoff ci

# SET-UP
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet ".[test]"
	mkdir -p build && touch $@

install: build/.installed

# TESTS
test: install extract models
	$(PYTHON) -m pytest -q

# CHARACTERISATION
extract: install
	$(IPOLATE) extract -j $(JOBS)

models: install
	$(IPOLATE) models

# Every locked corner is written, then signoff's kit median leaves out the corners and cells that miss it.
# A corner over the median makes signoff exit 1, which ipolate corners then reads from report.json, so only
# another exit status stops the target.
library: extract models
	$(IPOLATE) library -j $(JOBS) $(CELLS)
	signoff run signoff/ipolate.toml --only liberty,reference || test $$? -eq 1
	$(IPOLATE) corners

sample: extract models
	$(IPOLATE) sample -j $(JOBS)

remeasure-sample:
	$(IPOLATE) remeasure sample --out liberty

# GATES AND FIGURES
# The timed paths run at every corner that has a lib
path: extract models
	$(IPOLATE) path

# Mapping is done once, at tt_025C_1v80, and the netlist is timed with each corner's own Liberty
timed: extract models map
	$(IPOLATE) timed

dcalc:
	$(IPOLATE) dcalc -j $(JOBS) $(CELLS)

abc: install
	$(IPOLATE) abc

map: install
	$(IPOLATE) map --corner tt_025C_1v80

study: extract models
	$(IPOLATE) study -j $(JOBS) --report reports/study.md

# The flow routes its own gcd example in build/gcd, outside CI, in about five minutes
routed-nets: install
	mkdir -p build/gcd
	$(MAKE) -C build/gcd -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_HOME)/designs/sky130hd/gcd/config.mk \
		NUM_CORES=$(JOBS)
	$(IPOLATE) routed build/gcd/results/sky130hd/gcd/base/6_final.spef --out tests/fixtures/gcd_nets.spef

study-sample: extract models
	$(IPOLATE) study --sample -j $(JOBS)

# Both tree sets of every arc at every written corner
trees: extract models
	$(IPOLATE) trees run -j $(JOBS) --report reports/trees.md

tree-gate: extract models
	$(IPOLATE) trees run --ci -j $(JOBS)

bench:
	$(IPOLATE) bench sample

consistency: extract models
	$(IPOLATE) consistency -j $(JOBS)

signoff:
	signoff run signoff/ipolate.toml

ci:
	bash .ci/run
