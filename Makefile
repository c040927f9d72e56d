# tetrail build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := level_shifter bias_mirror ramp_driver switch_array pg_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL      := rtl/sequencer.sv
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl tt fs test signoff pending unit clean

all: netlists rtl tt

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and memory undo for parallel runs
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# every bench of the macro at the typical corner, with the table signoff leaves
tt: netlists rtl
	tclsh scripts/tt_table.tcl signoff/tetrail.toml

# level shifter on the fs set, outside the locked corners
fs: build/xschem/level_shifter.spice
	tclsh scripts/fs_shifter.tcl

signoff: netlists rtl
	tclsh scripts/signoff_all.tcl $(CONFIGS)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	tclsh tests/run_unit.tcl

# signoff, the pending list and the unit tests all run, and any failure fails
test: netlists rtl
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory unit || status=1; \
	exit $$status

clean:
	rm -rf build
