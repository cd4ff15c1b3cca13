# Comparator datasheets

# CACE lives in a virtual environment of its own, so that the system Python stays as CI installs it
CACE_VERSION := 2.13.0
CACE_VENV := build/venv-cace
CACE_PYTHON := $(CACE_VENV)/bin/python
DATASHEET_KITS := sky130

# Simulations at once. One parameter runs at a time and its runs share these slots, so no more than this many
# processes (xschem or ngspice) run together. CACE's --sequential is left out, because it would run the 200
# offset samples one at a time.
DATASHEET_JOBS ?= 2

.PHONY: $(DATASHEET_KITS:%=datasheet-%)

# The runs import the project's own modules too, so the environment also takes the packages that they import
$(CACE_VENV)/.installed: cace/datasheet.mk
	rm -rf $(CACE_VENV)
	$(PYTHON) -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet cace==$(CACE_VERSION) numpy klayout matplotlib
	touch $@

# Run CACE on the filled testbenches and check its run. CACE exits 0 on a datasheet that it can't read and on a
# parameter that left results out, so the report fails when any parameter lacks a result at any corner or sample.
# CACE writes matplotlib's and xschem's caches under HOME, which is pointed into build/.
$(DATASHEET_KITS:%=datasheet-%): datasheet-%: build/benches/%/.comparator $(CACE_VENV)/.installed
	rm -rf build/cace/$* build/datasheet/$*
	PYTHONPATH=$(CURDIR) $(CACE_PYTHON) -m snalt.views.datasheet prepare $*
	cd cace && env HOME=$(CURDIR)/build/cace/$*/home MPLBACKEND=Agg OMP_NUM_THREADS=1 \
		$(CURDIR)/$(CACE_VENV)/bin/cace comparator_$*.yaml -s schematic -j $(DATASHEET_JOBS) --parallel-parameters 1 \
		--no-progress-bar --max-runs 1 --nofail
	PYTHONPATH=$(CURDIR) $(CACE_PYTHON) -m snalt.views.datasheet report $* --out build/datasheet/$*
