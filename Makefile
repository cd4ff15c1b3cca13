# SNALT build

PYTHON ?= python3
KIT := sky130
SIZES := s m l
PRIMITIVES := diff_pair cross_coupled_pair cascode_mirror mos_array ptap_ring nwell_ring resistor_string
BENCHED := diff_pair cross_coupled_pair cascode_mirror mos_array resistor_string
CELLS := $(foreach primitive,$(PRIMITIVES),$(foreach size,$(SIZES),$(primitive)_$(size)))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PARAMS := build/params/primitives_$(KIT).json
GDS := $(CELLS:%=build/gds/$(KIT)/%.gds)
NETLISTS := $(CELLS:%=build/netlist/$(KIT)/%.spice)
BENCHES := $(BENCHED:%=build/benches/$(KIT)/%.spice)
SOURCES := $(shell find snalt -name '*.py')

.PHONY: all params gds netlists check test signoff clean

all: gds netlists

params: $(PARAMS)
gds: $(GDS)
netlists: $(NETLISTS) $(BENCHES)

$(PARAMS): $(SOURCES)
	$(PYTHON) -m snalt.build params --kit $(KIT) --out $@

$(GDS) &: $(PARAMS) $(SOURCES)
	$(PYTHON) -m snalt.build gds --params $(PARAMS) --out build/gds/$(KIT) --structure build/params/$(KIT)

$(NETLISTS) $(BENCHES) &: $(PARAMS) $(SOURCES) $(wildcard xschem/$(KIT)/*.sch xschem/$(KIT)/*.sym)
	$(PYTHON) -m snalt.schematics --params $(PARAMS) --work build/xschem/$(KIT) --netlist build/netlist/$(KIT) --benches build/benches/$(KIT)

check: gds
	$(PYTHON) -m snalt.layout_check $(GDS)

test: all check
	$(PYTHON) -m pytest tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
