# diorite-thermo build. Every recipe is a Tcl script, run from the project root.

TCLSH ?= tclsh
YOSYS ?= yosys

CTRL_RTL := rtl/thermo_ctrl.sv rtl/thermo_ctrl_cosim.v
COSIM := build/cosim/thermo_ctrl.so build/cosim/thermo_ctrl_short.so
GATES := build/synth/thermo_ctrl_gates.spice
NETLISTS := build/gen/thermo_ladder.spice build/gen/thermo_tapmux.spice

.PHONY: all cosim synth netlists test convert clean

all: cosim synth netlists

# Logic for d_cosim, full and short window
cosim: $(COSIM)

build/cosim/thermo_ctrl.so: $(CTRL_RTL) tcl/make/cosim.tcl
	$(TCLSH) tcl/make/cosim.tcl 20000 $@

build/cosim/thermo_ctrl_short.so: $(CTRL_RTL) tcl/make/cosim.tcl
	$(TCLSH) tcl/make/cosim.tcl 250 $@

# Logic as kit cells for the supply-current bench
synth: $(GATES)

build/synth/thermo_ctrl.json: rtl/thermo_ctrl.sv synth/thermo_ctrl.tcl
	TMPDIR=/tmp $(YOSYS) -q -c synth/thermo_ctrl.tcl

$(GATES): build/synth/thermo_ctrl.json tcl/make/gates.tcl
	$(TCLSH) tcl/make/gates.tcl $< thermo_ctrl thermo_ctrl_gates $@

# The generated block netlists, rebuilt for comparison with the committed ones
netlists: $(NETLISTS)

build/gen/thermo_ladder.spice: spice/thermo_ladder_taps.txt tcl/gen/ladder.tcl tcl/gen/netlist.tcl
	@mkdir -p build/gen
	$(TCLSH) tcl/gen/ladder.tcl $< $@

build/gen/thermo_tapmux.spice: tcl/gen/tapmux.tcl tcl/gen/netlist.tcl
	@mkdir -p build/gen
	$(TCLSH) tcl/gen/tapmux.tcl $@

test:
	$(TCLSH) tests/all.tcl

# Whole-circuit conversion at tt, logic in d_cosim
convert: cosim
	$(TCLSH) tcl/make/convert.tcl

clean:
	$(TCLSH) tcl/make/clean.tcl
