# tetrail build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := level_shifter bias_mirror ramp_driver switch_array pg_comparator oc_sense
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
DRAWN    := $(LEAVES)
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
MACRO    := build/layout/tetrail.gds build/macro/tetrail.spice
RTL      := rtl/sequencer.sv rtl/sequencer_cosim.sv
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout routes picture rtl model logic flow tt crossings mismatch records plots pg_mismatch datasheet test signoff pending unit clean

all: netlists layout rtl model tt

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and memory undo for parallel runs
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

# each drawn leaf is a Magic script that writes its own GDS
layout: $(LAYOUTS) $(MACRO)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# The assembly writes the macro's GDS with the leaves as cells, its flattened
# copies, its LEF, its route report and its extracted wiring
build/layout/tetrail.gds: layout/tetrail.tcl layout/draw.tcl $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@for built in $@ build/layout/flat/tetrail.gds build/layout/flat/tetrail_ring.gds \
	    build/layout/tetrail.lef build/layout/tetrail_routes.txt build/layout/wires/tetrail.spice; do \
	    test -s $$built || { echo "layout/tetrail.tcl wrote no $$built" >&2; exit 1; }; done

# the whole macro's netlist, for LVS of the flattened copy
build/macro/tetrail.spice: scripts/macro_netlist.tcl spice/power_stage.spice spice/tetrail.spice $(NETLISTS)
	tclsh scripts/macro_netlist.tcl $@

# routes and wire loads of spice/tetrail.spice from the drawing, written again
# after a change to the assembly and committed (tests/routes.tcl checks them)
routes: build/layout/tetrail.gds
	tclsh scripts/routes.tcl

# the drawn stage and each other leaf as small pictures for the docs
PICTURES := doc/tetrail.png doc/power_stage.png $(filter-out doc/switch_array.png doc/ramp_driver.png,$(DRAWN:%=doc/%.png))

picture: $(PICTURES)

$(PICTURES) &: $(LAYOUTS) build/layout/tetrail.gds layout/picture.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/picture.tcl </dev/null
	@for picture in $(PICTURES); do test -s $$picture || exit 1; done

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

model: build/model/tetrail.osdi

build/model/tetrail.osdi: model/tetrail.va
	@mkdir -p build/model
	openvaf $< -o $@

# the sequencer's benches in Icarus, and its stock OpenROAD flow
logic:
	tclsh tb/logic.tcl

flow:
	tclsh flow/flow.tcl

# every bench of the macro at the typical corner, with the table signoff leaves
tt: netlists layout rtl model
	tclsh scripts/tt_table.tcl

# every bench once at the crossings outside the locked corners, fs contention too
crossings: netlists layout rtl
	tclsh scripts/crossings.tcl

# mirror legs and supply detectors under mismatch, at the corners worst for them
mismatch: netlists layout rtl
	signoff sim crossings/crossings.toml rise thresholds --corner ss_hot,ss_cold --samples 20 --out build/mismatch
	signoff sim crossings/crossings.toml thresholds --corner ss_hot,ss_cold --samples 0 --out build/mismatch_nominal

# model records of rise, inrush and drop against the domain's load
records: netlists layout rtl model
	tclsh model/records.tcl

# datasheet curves need gnuplot (Debian's gnuplot-nox), which CI does not install
plots: netlists layout rtl records
	tclsh plots/plots.tcl
	tclsh plots/plots.tcl drop

# 100 mismatch samples of the power-good thresholds at tt and ss_cold
pg_mismatch: netlists layout rtl
	tclsh plots/pg_mismatch.tcl

datasheet: plots pg_mismatch picture

signoff: netlists layout rtl model
	tclsh scripts/signoff_all.tcl $(CONFIGS)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	tclsh tests/run_unit.tcl
	tclsh tests/straps.tcl
	tclsh tests/model_extract.tcl
	tclsh tests/pg_stats.tcl
	tclsh tests/pins.tcl
	tclsh tests/routes.tcl

# signoff, the pending list and the unit tests all run, and any failure fails
test: netlists layout rtl model
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory unit || status=1; \
	exit $$status

clean:
	rm -rf build
