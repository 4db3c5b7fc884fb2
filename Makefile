# diorite-thermo build. Every recipe is a Tcl script, run from the project root.

TCLSH ?= tclsh
YOSYS ?= yosys
MAGIC ?= magic

CTRL_RTL := rtl/thermo_ctrl.sv rtl/thermo_ctrl_cosim.v
COSIM := build/cosim/thermo_ctrl.so build/cosim/thermo_ctrl_short.so
FLOW_RESULTS := build/flow/results/sky130hd/thermo_ctrl/base
FLOW_FINAL := $(FLOW_RESULTS)/6_final.odb
GATES := build/routed/thermo_ctrl_gates.spice
NETLISTS := build/gen/thermo_ladder_taps.txt build/gen/thermo_ladder.spice build/gen/thermo_tapmux.spice
LAYOUTS := build/layout/thermo_ladder.gds build/layout/thermo_core.gds

.PHONY: all cosim flow gates netlists layout extracted image plots test convert curvature curvature-left model-parameters trim-table ladder-slopes crossings trim-cover core-mismatch clean

all: cosim flow gates netlists layout extracted

# Logic for d_cosim, full and short window
cosim: $(COSIM)

build/cosim/thermo_ctrl.so: $(CTRL_RTL) tcl/make/cosim.tcl
	$(TCLSH) tcl/make/cosim.tcl 20000 $@

build/cosim/thermo_ctrl_short.so: $(CTRL_RTL) tcl/make/cosim.tcl
	$(TCLSH) tcl/make/cosim.tcl 250 $@

# Logic through the stock OpenROAD flow (make finish)
flow: $(FLOW_FINAL)

$(FLOW_FINAL): rtl/thermo_ctrl.sv flow/config.mk flow/thermo_ctrl.sdc tcl/make/flow.tcl
	$(TCLSH) tcl/make/flow.tcl build

# The routed logic as kit cells for the supply-current bench, ports in the RTL's order
gates: $(GATES)

build/routed/thermo_ctrl.json: $(FLOW_FINAL) tcl/make/routed.tcl
	$(TCLSH) tcl/make/routed.tcl $(FLOW_RESULTS)/6_final.v $@

$(GATES): build/routed/thermo_ctrl.json tcl/make/gates.tcl
	$(TCLSH) tcl/make/gates.tcl $< thermo_ctrl thermo_ctrl_gates $@ "clk rst_n dir trim offset dout valid rot"

# The generated block netlists, rebuilt for comparison with the committed ones
netlists: $(NETLISTS)

build/gen/thermo_ladder_taps.txt: spice/thermo_ladder_slopes.txt tcl/gen/taps.tcl tcl/model/fit.tcl
	@mkdir -p build/gen
	$(TCLSH) tcl/gen/taps.tcl $< $@

build/gen/thermo_ladder.spice: spice/thermo_ladder_taps.txt tcl/gen/ladder.tcl tcl/gen/taptable.tcl tcl/gen/netlist.tcl
	@mkdir -p build/gen
	$(TCLSH) tcl/gen/ladder.tcl $< $@

build/gen/thermo_tapmux.spice: tcl/gen/tapmux.tcl tcl/gen/netlist.tcl
	@mkdir -p build/gen
	$(TCLSH) tcl/gen/tapmux.tcl $@

# Drawn blocks, from their committed schematics
layout: $(LAYOUTS)

build/layout/thermo_ladder.gds: spice/thermo_ladder.spice layout/thermo_ladder.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/thermo_ladder.tcl </dev/null

build/layout/thermo_core.gds: spice/thermo_core.spice layout/thermo_core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/thermo_core.tcl </dev/null

# The ladder as the transient benches simulate it: Magic's extraction with
# its coupling capacitors split to ground and summed by node
extracted: build/extracted/thermo_ladder_grounded.spice build/extracted/thermo_core_junctions.spice

build/extracted/thermo_ladder.spice: build/layout/thermo_ladder.gds spice/thermo_ladder.spice signoff/ladder.toml
	signoff extract signoff/ladder.toml thermo_ladder

build/extracted/thermo_ladder_grounded.spice: build/extracted/thermo_ladder.spice tcl/make/ground_couplings.tcl
	$(TCLSH) tcl/make/ground_couplings.tcl $< $@ VSS

# The core as every bench simulates it: Magic's extraction with the junction
# dummies given back their drawn junctions
build/extracted/thermo_core.spice: build/layout/thermo_core.gds spice/thermo_core.spice signoff/core.toml
	signoff extract -D junctions= signoff/core.toml thermo_core

build/extracted/thermo_core_junctions.spice: build/extracted/thermo_core.spice tcl/make/shorted_junctions.tcl
	$(TCLSH) tcl/make/shorted_junctions.tcl $< $@

# The README's pictures of the drawn blocks
image: doc/img/thermo_ladder.png doc/img/thermo_core.png

doc/img/thermo_ladder.png: build/layout/thermo_ladder.gds tcl/make/layout_image.tcl
	$(TCLSH) tcl/make/layout_image.tcl $< $@

doc/img/thermo_core.png: build/layout/thermo_core.gds tcl/make/layout_image.tcl
	$(TCLSH) tcl/make/layout_image.tcl $< $@

# The datasheet's plots and table from the last signoff run (python3 with matplotlib)
plots:
	$(TCLSH) tcl/make/plots.tcl

test:
	$(TCLSH) tests/all.tcl

# Each block's shortest bench at the crossings of the corners (outside CI)
crossings: all
	$(TCLSH) tcl/make/crossings.tcl

# The trim-cover rows on 8 mismatch samples at each corner (outside CI)
trim-cover: all
	$(TCLSH) tcl/make/trim_cover.tcl

# Core-only mismatch, 16 fixed seeds at tt; CORE= runs another core netlist
core-mismatch:
	$(TCLSH) tcl/make/core_mismatch.tcl $(CORE)

# Curvature constant of the logic from the converter model at tt
curvature: extracted
	$(TCLSH) tcl/make/curvature.tcl

# Curvature left after trim on the model, PARAMETERS= one or more parameter files
# (default the typical one; the model bench leaves one in each run folder)
PARAMETERS ?= model/parameters_tt.txt
curvature-left:
	$(TCLSH) tcl/make/curvature_left.tcl $(PARAMETERS)

# The converter model's typical parameters, which the logic bench reads
model-parameters: extracted
	$(TCLSH) tcl/make/model_parameters.tcl

# Each code's I_OUT slope at the three corners on the ladder as built, which
# the tap table is generated from
ladder-slopes: extracted
	$(TCLSH) tcl/make/ladder_slopes.tcl

# The trim procedure's gain table from the converter model at tt
trim-table:
	$(TCLSH) tcl/make/trim_table.tcl

# Whole-circuit conversion at tt, logic in d_cosim
convert: cosim
	$(TCLSH) tcl/make/convert.tcl

clean:
	$(TCLSH) tcl/make/clean.tcl
