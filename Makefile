# diorite-thermo build. Every recipe is a Tcl script, run from the project root.

TCLSH ?= tclsh
YOSYS ?= yosys

CTRL_RTL := rtl/thermo_ctrl.sv rtl/thermo_ctrl_cosim.v
COSIM := build/cosim/thermo_ctrl.so build/cosim/thermo_ctrl_short.so
GATES := build/synth/thermo_ctrl_gates.spice

.PHONY: all cosim synth test clean

all: cosim synth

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

test:
	$(TCLSH) tests/all.tcl

clean:
	$(TCLSH) tcl/make/clean.tcl
