# thermcells: netlists, Magic scripts and GDS of every cell in designs/, and the tests.

PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
BUILD := build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := $(shell find thermcells -name '*.py') $(wildcard designs/*.toml)
CELLS := $(shell $(PYTHON) -m thermcells cells)
ifeq ($(strip $(CELLS)),)
$(error no cells: python -m thermcells cells failed or found none in designs/)
endif
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all gds netlists check-structure test unit signoff study-pair-noise study-resistor-tc clean
.DELETE_ON_ERROR:
.PRECIOUS: $(BUILD)/tcl/%.tcl

all: gds

# The writer leaves unchanged files alone, so Magic runs only for cells whose script changed.
netlists: $(SOURCES)
	$(PYTHON) -m thermcells write $(BUILD)

$(BUILD)/tcl/%.tcl: netlists ;

gds: $(GDS)

$(BUILD)/gds/%.gds: $(BUILD)/tcl/%.tcl | netlists
	@mkdir -p $(BUILD)/gds $(BUILD)/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/magic/$*.log 2>&1 \
		|| { tail -20 $(BUILD)/magic/$*.log; exit 1; }
	@! grep -n -i -E "unrecognized|not found|^error|thermcells:" $(BUILD)/magic/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; see $(BUILD)/magic/$*.log"; exit 1; }

check-structure: gds
	$(PYTHON) -m thermcells.structure $(GDS)

unit:
	$(PYTHON) -m pytest -q tests

test: all unit check-structure signoff

signoff: all
	signoff run signoff/ptat_ref.toml

# studies, run by hand and not by CI
study-pair-noise:
	@mkdir -p $(BUILD)/study
	sed "s#PDK_ROOT#$(PDK_ROOT)#" study/pair_noise.sp > $(BUILD)/study/pair_noise.sp
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(BUILD)/study/.spiceinit
	cd $(BUILD)/study && ngspice -b pair_noise.sp | tee pair_noise.log | grep -E "_(nv|uvrms) ="

study-resistor-tc: netlists
	$(PYTHON) -m thermcells.resistor_tc $(BUILD)/study/resistor_tc $(BUILD)/spice/ptat_ref.spice

clean:
	rm -rf $(BUILD)
