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

all: gds rtl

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

test: all unit rtl-test check-structure signoff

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

# autozero sequencer RTL: the testbench under Icarus, and the Verilator library for ngspice's d_cosim
RTL_BUILD := $(BUILD)/rtl

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/az_sequencer.so

rtl-test: rtl/az_sequencer.v rtl/az_sequencer_tb.v
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -o $(RTL_BUILD)/az_sequencer_tb.vvp rtl/az_sequencer.v rtl/az_sequencer_tb.v
	vvp -n $(RTL_BUILD)/az_sequencer_tb.vvp >$(RTL_BUILD)/az_sequencer_tb.log 2>&1 \
		|| { cat $(RTL_BUILD)/az_sequencer_tb.log; exit 1; }
	@grep "^az_sequencer_tb: PASS" $(RTL_BUILD)/az_sequencer_tb.log \
		|| { cat $(RTL_BUILD)/az_sequencer_tb.log; echo "az_sequencer_tb printed no PASS line"; exit 1; }

# vlnggen exits with status 0 even when Verilator fails, so the library is removed first and must be there
# afterwards. Verilator's own makefiles compile with -Os and no -march, and the log is searched for -march
# because CXXFLAGS from the environment or the make command line would reach those makefiles.
$(RTL_BUILD)/az_sequencer.so: rtl/az_sequencer.v
	@mkdir -p $(RTL_BUILD)
	rm -rf $@ $(RTL_BUILD)/az_sequencer_obj_dir
	cd $(RTL_BUILD) && ngspice vlnggen $(CURDIR)/rtl/az_sequencer.v >vlnggen.log 2>&1
	@! grep -n -e -march $(RTL_BUILD)/vlnggen.log || { rm -f $@; echo "-march in the Verilator build"; exit 1; }
	@test -s $@ || { tail -20 $(RTL_BUILD)/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# The offset Monte Carlo beyond CI's 30 samples, run by hand and not by CI: the report is written from the
# samples' logs even when the row is missed, and make then exits with the run's status.
N ?= 300
.PHONY: mc
mc: all
	signoff sim signoff/ptat_ref.toml offset --corner tt --schematic --samples $(N); status=$$?; \
	$(PYTHON) -m thermcells.offset_mc $(BUILD)/signoff/ptat_ref.sim.offset/spec/offset study/offset_mc.md \
		"make mc N=$(N)" && exit $$status
