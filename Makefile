# SNALT build

PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KITS := sky130 sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(shell find snalt -name '*.py')

# kits whose comparator has a schematic of its own, and the comparator's sources of a kit, which the primitives'
# netlists and the sizing don't read
COMPARATOR_KITS := $(patsubst xschem/%/comparator.sch,%,$(wildcard xschem/*/comparator.sch))
COMPARATOR_BENCHES := offset delay regeneration kickback supply noise noise_density
comparator_sources = xschem/$(1)/comparator.sch xschem/$(1)/comparator.sym $(COMPARATOR_BENCHES:%=xschem/$(1)/tb_%.sch)

# SG13G2's devices are the kit's PCells, which only the klayout program loads. The kit's PCell library writes
# files to the temporary folder while it loads, so each build has a folder of its own.
KLAYOUT_SG13G2 := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	$(KLAYOUT) -zz -r snalt/inside_klayout.py

.PHONY: all params gds blocks netlists sizing latch-study avt-plots pictures check test signoff clean $(KITS:%=gds-%) $(KITS:%=check-%)
.SECONDEXPANSION:

all: gds blocks netlists sizing

params: $(KITS:%=build/params/primitives_%.json)
gds: $(KITS:%=gds-%)

# blocks drawn from the primitives, each after its kit's primitives and its sizing
blocks: build/gds/sky130/comparator.gds
netlists: $(KITS:%=build/netlist/%/.built) $(COMPARATOR_KITS:%=build/benches/%/.comparator)

# A_VT fits, gm/Id tables and the comparator's preamplifier, from the kits' models
sizing: $(KITS:%=build/sizing/%/avt.json) $(KITS:%=build/sizing/%/gmid.json) $(KITS:%=build/params/comparator_%.json)

build/sizing/%/gmid.json: $(SOURCES) signoff/comparator_%.limits.toml
	$(PYTHON) -m snalt.sizing.gmid $* --out $@

build/sizing/%/avt.json: build/netlist/%/.built $(SOURCES)
	$(PYTHON) -m snalt.sizing.avt $* --out $@

# the preamplifier, then the budgets that depend on the latch, simulated with the study's chosen form. SG13G2's
# latch budgets do not close yet (signoff/pending, release-0.2:pelgrom_sizing), so its build stops after the first
# step, and tests/test_latch_budgets.py keeps the failing second step as a listed miss.
SIZING_STEPS_sg13g2 := --preamplifier-only
build/params/comparator_%.json: build/sizing/%/avt.json build/sizing/%/gmid.json $$(wildcard xschem/$$*/study/*.sch) \
		$(wildcard xschem/study/*)
	$(PYTHON) -m snalt.sizing.comparator $* --out $@ $(SIZING_STEPS_$*)

# the latch study's chosen form on both kits at ss, tt and ff, one line a kit and corner
latch-study: sizing
	$(PYTHON) -m snalt.sizing.latch_study

# redraw the committed picture of the SKY130 comparator's layout in its doc page
pictures: doc/figures/comparator_sky130.png
doc/figures/comparator_sky130.png: build/gds/sky130/comparator.gds
	$(PYTHON) -m snalt.views.picture $< $@ --width 330 --height 720

# redraw the committed plots of the A_VT fits from the samples of the last build
avt-plots: $(KITS:%=build/sizing/%/avt.json)
	for kit in $(KITS); do \
		$(PYTHON) -m snalt.sizing.avt $$kit --samples build/sizing/$$kit/avt_samples.json --no-check \
			--out build/sizing/$$kit/avt_plotted.json --plot doc/figures/avt_$$kit.png || exit 1; \
	done

# one kit's primitive layouts, and the layout check on them and on any block drawn from them
$(KITS:%=gds-%): gds-%: build/gds/%/.built
$(KITS:%=check-%): check-%: gds-%
	$(PYTHON) -m snalt.layout_check build/gds/$*/*.gds

build/params/primitives_%.json: $(SOURCES)
	$(PYTHON) -m snalt.build params --kit $* --out $@

# every cell of a kit in one run, from its parameter file
build/gds/sky130/.built: build/params/primitives_sky130.json $(SOURCES)
	rm -rf build/gds/sky130 build/params/sky130
	$(PYTHON) -m snalt.build gds --params $< --out build/gds/sky130 --structure build/params/sky130
	touch $@

build/gds/sg13g2/.built: build/params/primitives_sg13g2.json $(SOURCES)
	rm -rf build/gds/sg13g2 build/params/sg13g2 build/tmp
	mkdir -p build/tmp
	$(KLAYOUT_SG13G2) -rd args="gds --params $< --out build/gds/sg13g2 --structure build/params/sg13g2"
	touch $@

# the comparator's layout from its parameters, with its structure for the layout check
build/gds/%/comparator.gds: build/gds/%/.built build/params/comparator_%.json $(SOURCES)
	$(PYTHON) -m snalt.blocks.comparator $* --params build/params/comparator_$*.json --out $@ \
		--structure build/params/$*/comparator.json

build/netlist/%/.built: build/params/primitives_%.json $(SOURCES) \
		$$(filter-out $$(call comparator_sources,$$*),$$(wildcard xschem/$$*/*.sch)) $(wildcard xschem/symbols/*.sym)
	$(PYTHON) -m snalt.schematics --params $< --work build/xschem/$* --netlist build/netlist/$* --benches build/benches/$*
	touch $@

# the comparator and its testbenches, from the sizing code's parameter file
build/benches/%/.comparator: build/params/comparator_%.json $(SOURCES) $$(call comparator_sources,$$*) \
		$$(wildcard xschem/$$*/study/*.sch) $(wildcard xschem/study/*)
	$(PYTHON) -m snalt.comparator_schematics $* --params $< --work build/xschem/$*/comparator --netlist build/netlist/$* \
		--benches build/benches/$*
	touch $@

check: gds blocks
	$(PYTHON) -m snalt.layout_check build/gds/*/*.gds

test: all check
	$(PYTHON) -m pytest tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# the CACE datasheet of the SKY130 comparator, outside make and make test
include cace/datasheet.mk
