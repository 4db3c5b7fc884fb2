# diorite-thermo

diorite-thermo is a trimmed on-die temperature sensor macro for SKY130 (sky130A, 1.8 V
devices), made for an industrial motor-controller chip. It reads absolute temperature as a
pulse count, and after a two-point trim it is meant to read within ±1.5 °C from −20 to
100 °C. The sensing principle is the subthreshold translinear loop of "A smart temperature
sensor LSI using the subthreshold characteristics of MOSFETs" (sections 2 and 3), with the
paper's off-chip resistor replaced by a trimmed poly ladder on the chip.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, the logic is
SystemVerilog, and the whole circuit converts in ngspice at every corner with the logic in the
loop. The ladder and the core are drawn in Magic and every bench simulates their extracted
netlists. The other analog blocks are not drawn yet and run on their schematics.

## How it works

```
 IREF ──► thermo_ladder ──128 taps──► thermo_tapmux ◄── TRIM[6:0]
              │ VG1                        │ VG2
              ▼                            ▼
          thermo_core   MD, MB1/MB2 and the three mirrors of I_D2 − I_D1, all exchanged by ROT ◄── ROT
              │ I_OUT, bias sinks
              ▼
 VREFC ─► thermo_divider ─VL─► thermo_comparator_vl ─SET_N──┐
    └──────────────VH────────► thermo_comparator_vh ─RESET_N─┴► thermo_latch ─CHG/DSC─► thermo_integrator ◄─► thermo_ota
                                        ▲                            │ DIR                   │ VINT
                                        └────────────── VINT ────────┼───────────────────────┘
 CLK, RST_N, TRIM, OFFSET[11:0] ─────────────────────────────────────┴► thermo_ctrl ─► DOUT[12:0], VALID, ROT
```

The 100 nA reference runs down the ladder into the diode MD, so the selected tap sits a small
voltage ΔV (8 mV at code 76) above MD's gate. The gate pair MB1/MB2 turns ΔV into two
currents whose ratio is exp(ΔV/nU_T), and six weak-inversion devices combine them into
I_OUT = I5/(2 sinh(ΔV/nU_T)), close to I5·nkT/(2qΔV). With ΔV = I_REF·R the result is
proportional to absolute temperature and, to first order, free of I0, VTH and I_REF.

The integrator charges a 4.52 pF MIM capacitor with a copy of I_OUT until VINT reaches VH
(VREFC, 0.8 V), then discharges it to VL (0.4 V). Source and sink copies always conduct, and
the latch only steers them between VINT and an idle node that the OTA holds at VINT. DIR, the
latch output, toggles twice a period, so the logic counts both of its edges over a window of
20,000 clocks (20 ms at 1 MHz), which gives about 4 counts per kelvin after trim.

In weak inversion an offset anywhere in the path that forms I_D2 − I_D1 acts on ΔV, which is
only about 8 mV. ROT, which the logic inverts halfway through each window, therefore
exchanges MB1 with MB2 and the diode with the output device of all three mirrors of that
path, and it chops both comparators (inputs and first-stage drains), so each of these
offsets changes sign at mid-window and cancels to first order in the count.

### Pins

| Pin | Direction | Value | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) | every block |
| IREF | input | 100 nA into the pin | ladder current and every bias |
| VREFC | input | 0.8 V | upper threshold; the divider makes VL |
| CLK | input | 1 MHz | logic |
| RST_N | input | active low, held at least 500 µs after VDD | logic reset, latch set, integrator parked at VL |
| TRIM[6:0] | input | design centre 76 | gain trim, a higher code gives a higher gain |
| OFFSET[11:0] | input | from the trim, 1199 on the model at tt | subtracted from the count; 0 bypasses the correction |
| DOUT[12:0] | output | two's complement | D + round(K·D·(D − 340)) with D = count − OFFSET, 4 LSB per kelvin, zero out of reset |
| VALID | output | one clock high, 15 clocks after the window | a new DOUT |

The logic does not report the first window after reset or after a change of TRIM. At a
window's end it registers D = count − OFFSET, and a shift-and-add multiplier forms the
curvature correction K·D·(D − 340) over the next 14 clocks, with K = 5/2^17 from the
converter model at tt. The correction is zero at the trim points (D = 0 at 0 °C and 340 at
85 °C) and is bypassed while OFFSET is 0, so that DOUT then carries the raw count that the
trim procedure reads. The datasheet (doc/datasheet.rst) gives the trim procedure as a tester
runs it, the integration notes and the curvature that remains.

### Converter model and trim

model/thermo_converter_model.sv is a real-number model of the analog part. ΔV is I_REF·R(T)
with the ladder's first- and second-order coefficients, I_OUT is I5/(2 sinh((ΔV + vos)/nU_T)),
the integrator ramps between its thresholds with its source and sink copies of I_OUT, each
ramp ends one comparator delay after its threshold, and each ROT exchange adds the charge
that the core's settling carries. thermo_ctrl itself counts the model's DIR. The model bench
(tcl/model.tcl) simulates the blocks at each corner and mismatch sample through the kit
header and cell netlist that signoff gives it, fits the parameters, trims the model with the
two-pass procedure (tcl/trim.tcl) at 0 and 85 °C on 20 ms windows, and reads the error after
trim from −20 to 100 °C. The agree bench sets the model's pulse frequency against the
transistors' at −20, 27 and 100 °C at each corner. The logic bench (tcl/logic.tcl,
benches/logic_tb.sv) trims the model with the same procedure and checks every report of
thermo_ctrl against a reference written from the logic's description.

## Results

Every figure below comes from `signoff run signoff/thermo.toml` in the `.ci/run` of commit
ea398dc on 2026-12-25, which took 50 minutes on 8 cores. The ladder and the core are
simulated from their extracted layouts and every other block from its schematic; the model's
rows come from the converter model fitted to those block runs, the logic's from the RTL and
the flow's from the routed layout (the datasheet, doc/datasheet.rst, names the source of
each row). The rows are the specification's and the project's own. Corners are tt (1.8 V,
27 °C), ss_cold (ss, 1.62 V, −20 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
100 °C, low). "Worst" is the figure nearest its limit, at the corner named under "Where".
The ladder's coefficient misses its row, and three recorded attempts showed it out of reach
with the kit's resistors; it stands on `signoff/pending`, which CI prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I_OUT nonlinearity, -20 to 100 °C, against its least-squares line (extracted core) | at most 0.8 | 0.3402 | °C | ff_hot | 0.1911 | 0.3402 | met on the schematic |
| Ladder first-order temperature coefficient, -20 to 100 °C, worst of lowest, centre and highest trim codes | at least -200, at most 200 | 218.9 | ppm/K | ss_cold | 213.93 | 218.9 | missed |
| Untrimmed pulse-frequency slope at 27 °C against the design target, mean ±3σ of mismatch at each corner | at least -30, at most 30 | 26.883 | % | ff_hot, 3sigma of 8 samples | -24.449 | 26.883 | met on the schematic |
| Lowest gain that the trim word reaches, against the design-centre code, 27 °C; the gain is the slope that the trim sets (0 to 85 °C), not I_OUT at one temperature | at most -40 | -40.466 | % | ss_cold temp=27 | -40.502 | -40.466 | met on the schematic |
| Highest gain that the trim word reaches, against the design-centre code, 27 °C; the gain is the slope that the trim sets (0 to 85 °C), not I_OUT at one temperature | at least 40 | 42.002 | % | ff_hot temp=27 | 42.002 | 42.287 | met on the schematic |
| Largest gain step between adjacent trim codes, 27 °C; the gain is the slope that the trim sets (0 to 85 °C), not I_OUT at one temperature | at most 0.7 | 0.6966 | % | ss_cold temp=27 | 0.6932 | 0.6966 | met on the schematic |
| Error after two-point trim at 0 and 85 °C, 20 ms conversion, -20 to 100 °C (model, every mismatch sample) | at most 1.5 | 0.5 | °C | tt sample 3 | 0.25 | 0.5 | met on the schematic |
| Pulse-frequency change from 1.62 to 1.98 V, as equivalent temperature (whole circuit) | at most 1 | 0.91366 | °C | ff_hot | 0.62193 | 0.91366 | met on the schematic |
| Buffer OTA phase margin in unity gain with its integrator load, worse of the two window ends | at least 55 | 67.13 | deg | ff_hot | 67.13 | 72.39 | met on the schematic |
| Phase margin of the core's local feedback loops at nodes b and d, worst of both ROT states and trim codes 0, 76 and 127 | at least 45 | 54.59 | deg | ff_hot | 54.59 | 60.69 | met on the schematic |
| Supply current, whole circuit with the logic clocked at 1 MHz, bench references excluded | at most 6 | 4.4207 | uA | tt | 4.4207 | 4.4207 | met on the schematic |
| Logic count over its window against the integrator toggles in that window (whole circuit, typical) | at least -1, at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Logic count over its window against the integrator toggles in that window (whole circuit) | at least -1, at most 1 | 0 | counts | tt | 0 | 0 | met on the schematic |
| Time from reset release, after the minimum reset hold that follows power-up, to the second integrator toggle; at most 1% of a 20 ms conversion | at most 200 | 91.599 | us | ss_cold | 19.58 | 91.599 | met on the schematic |
| Real-number model against transistors on pulse frequency | at least -0.5, at most 0.5 | 0.0821 | % | ff_hot temp=100 | -0.0445 | 0.0821 | met on the schematic |
| Failed checks of the self-checking logic bench around the converter model | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Conversions that the logic bench checked | at least 16 | 22 | conversions | tt | 22 | 22 | met |
| Output bits unknown after reset | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Output bits that the reset test checked | at least 14 | 15 | bits | tt | 15 | 15 | met |
| Routing and antenna violations of the logic after the stock flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at least 0 | 789.74 | ns | tt | 789.74 | 789.74 | met |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.5597 | ns | tt | 0.5597 | 0.5597 | met |
| Worst setup slack, fast corner, 5% derate | at least 0 | 797.41 | ns | tt | 797.41 | 797.41 | met |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.1689 | ns | tt | 0.1689 | 0.1689 | met |
| Error after two-point trim within ±0.8 °C (model) | at most 0.8 | 0.5 | °C | tt sample 3 | 0.25 | 0.5 | met on the schematic (stretch) |
| Temperature step of one count in a 20 ms conversion, after trim (model) | at most 0.1 | 0.2499 | °C | tt | 0.2494 | 0.2499 | missed on the schematic (stretch) |
| Highest crossover of the core's local loops at b and d, over both ROT states and trim codes 0, 76 and 127 | at most 100000 | 60230 | Hz | ss_cold | 52510 | 60230 | met on the schematic |
| Largest change of a gain step or of either trim reach, in one ROT state, when every tolerance of the trim bench is ten times looser | at most 0.01 | 0.00014 | % | ff_hot temp=27 | 0.00012 | 0.00014 | met on the schematic |
| VH comparator delay to the latch input on the corner's own integrator ramp, worse of the two ROT states at 1.62 and 1.98 V | at most 150 | 147.83 | ns | ss_cold | 98.62 | 147.83 | met on the schematic |
| VL comparator delay to the latch input on the corner's own integrator ramp, worse of the two ROT states at 1.62 and 1.98 V | at most 150 | 126.95 | ns | ss_cold | 85.29 | 126.95 | met on the schematic |
| Largest change of either comparator's delay from 1.62 to 1.98 V in either ROT state, on the corner's own integrator ramp | at most 5 | 2.84 | ns | ss_cold | 2.1 | 2.84 | met on the schematic |
| Systematic trip offset of the worse comparator on a 0.27 mV/us ramp, mean of the two ROT states, worse of 1.62 and 1.98 V, positive when late | at least -2, at most 2 | -1.245 | mV | ff_hot | -1.245 | 0.085 | met on the schematic |
| Shift of the mean trip point of the two ROT states on a 1.6 mV/us ramp when a 10 mV threshold offset is planted on the VINT-side input device, against a pair as built, worse comparator, 1.62 V | at least -0.5, at most 0.5 | -0.018 | mV | ff_hot | -0.018 | 0.005 | met on the schematic |
| Output falls of both comparators at 1.62 and 1.98 V while ROT toggles twice each way with VINT held 3 mV on the inactive side | at most 0 | 0 | trips | tt | 0 | 0 | met on the schematic |
| Supply current of the worse comparator with VINT at 0.6 V, bias, switches, blanking and ROT inverter included, averaged over 18 us with four ROT toggles | at most 0.5 | 0.4985 | uA | tt | 0.4985 | 0.4985 | met on the schematic |
| Pulse frequency from the logic's count, typical corner, within 25% of the design's frequency | at least 22800, at most 38000 | 30000 | Hz | tt | 30000 | 30000 | met on the schematic |
| Pulse frequency from the logic's count, slow corner, within 25% of the design's frequency | at least 15700, at most 26100 | 22000 | Hz | ss_cold | 22000 | 22000 | met on the schematic |
| Pulse frequency from the logic's count, fast corner, within 25% of the design's frequency | at least 35700, at most 59500 | 48000 | Hz | ff_hot | 48000 | 48000 | met on the schematic |
| Toggles of the core's inverted ROT in each window of the logic, the reported one and the one before | at least 1, at most 1 | 1 | toggles | tt | 1 | 1 | met on the schematic |

The trim-cover rows run outside CI (`make trim-cover`): the slope at code 127 reads
105.84 Hz/K at ss_cold (mean −3σ, at least 100) and at code 0 75.06 Hz/K at ff_hot (mean +3σ,
at most 100). The crossing runs (`make crossings`) meet every row except the VH comparator's
delay at ss, 1.62 V and 100 °C (156.7 ns), which stands on the pending list.

## Layout

The ladder and the core are drawn by Magic Tcl scripts (layout/thermo_ladder.tcl and
layout/thermo_core.tcl) from the kit's device generators, wired in the script. `make layout`
writes their GDS and `make extracted` the netlists that every bench simulates. Each block has
its own sign-off configuration (signoff/ladder.toml and signoff/core.toml) with DRC, LVS and
one row on that block alone.

| Block | Size | Drawing |
|---|---|---|
| thermo_ladder | 408 × 318 µm | ![thermo_ladder](doc/img/thermo_ladder.png) |
| thermo_core | 347 × 322 µm | ![thermo_core](doc/img/thermo_core.png) |

In the core, each pair that ROT exchanges sits in a common-centroid quad, the loop and bias
units form one common-centroid array with dummies, and the compensation MIM capacitors lie
over the nfets. The ladder's segments stand side by side in rows with end dummies, and the
metal links between them are short and wide and carried in the ladder's schematic as
res_generic_m1 devices. The pictures come from the GDS (`make image`).

## Logic layout

thermo_ctrl is placed and routed by the stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform sky130hd, `make finish`) from flow/config.mk and flow/thermo_ctrl.sdc.
`make flow` runs it under build/flow, and the `flow` bench reads the routed design back at each
timing corner, one OpenROAD run each, with the flow's parasitics. The die follows the cell count
through a core utilization of 40%, and the clock tree is built from clkbuf_2 and clkbuf_4 cells
without dummy loads, because the clock tree is most of the logic's supply current.

The clock runs at 1 MHz with a 5% early and late derate. Inputs and outputs are timed against
the chip's registers on the same clock (200 ns each way). DIR and TRIM are asynchronous, so
only their paths into the first synchronizer stage (dir_meta and trim_meta) are false paths.
The kit has no Liberty at our supply limits or at −20 °C, so each corner stands on the nearest
one that is worse or close:

| Corner | Liberty | Supply | Temperature | Against the specification |
|---|---|---|---|---|
| slow | ss_n40C_1v60 | 1.60 V | −40 °C | below 1.62 V, so pessimistic for setup |
| fast | ff_n40C_1v95 | 1.95 V | −40 °C | below 1.98 V, so slightly optimistic for hold |

At both supplies −40 °C gave longer paths and less hold slack than the kit's 100 °C library.
The routed logic has 872 cells (117 flops, without fill and tap cells) on a die of
146 × 146 µm, and the flow takes about two minutes on two cores. The curvature correction
is more than half of it: Yosys maps the RTL to 760 cells, and to 330 with the correction
left out.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 789.74 ns | 797.41 ns |
| worst hold slack | 0.560 ns | 0.169 ns |

The router and check_antennas report no violations. `make gates` turns the flow's
6_final.v into the subcircuit thermo_ctrl_gates of kit cells that the current bench
simulates (4.42 µA for the whole circuit at tt; the bench takes about 14 minutes and 6.9 GB,
most of it in the logic's devices), and `make test` runs a gate-level testbench and the logic bench on
6_final.v in Icarus (tcl/gatesim.tcl) with the kit's functional cell models.

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE and d_cosim, Magic,
Verilator, Yosys, Icarus Verilog, OpenROAD, KLayout, and tclsh 8.6 with tcllib. The sky130A
kit must be under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`.

The main job is one conversion at tt: the trim procedure finds TRIM and OFFSET on the
converter model at tt, the converter runs on transistors at that code for one whole period,
and the pulse frequency is read as the logic reads a 20 ms window. It prints the trim
words, the pulse frequency and the temperature in °C (TRIM 84, OFFSET 1199,
32,694 Hz and 26.95 °C at 27 °C when last run):

    make convert

The tests of the project's own measurement code, generators and logic, ending with a line
"N passed, N failed" (a test file that fails to load fails the run):

    make test

`make all` builds the Verilator libraries for d_cosim, the logic through the stock flow and
its routed netlist as sky130_fd_sc_hd cells, the generated netlists, the layouts and their extracted netlists. One
bench at one corner, while designing:

    signoff sim signoff/thermo.toml core --corner tt

`.ci/run` installs what it needs, builds everything, runs the tests and then `signoff run`
on signoff/thermo.toml, signoff/ladder.toml and signoff/core.toml. It aims at 30 minutes on
8 cores and now takes about 50 (the spec rows 32 minutes, the planted faults 13 more): the
supply-current bench on the routed logic and the supply bench at each corner, which takes
12.5 ns steps, run about 14 minutes each, the model's error after trim reruns on its 24
samples for the sink-ratio fault two at a time, and the whole-circuit benches spend some 45%
of their steps within 30 ns after the clock source's edges.

These runs are longer than CI allows and are make targets. Their records are committed:

| Target | What it runs | Record |
|---|---|---|
| `make trim-cover` | rows trim_cover_slow and trim_cover_fast, 8 mismatch samples at each corner | doc/trim_cover_runs.rst |
| `make crossings` | each block's shortest bench at six crossings of process, supply, temperature and passives | doc/crossing_runs.rst, doc/crossings.rst |
| `make core-mismatch` | the core alone on 16 fixed seeds at tt, with and without the full rotation | doc/core_mismatch.rst |
| `make curvature` | the curvature constant K from the model at tt, 3.00e-5 on the present ladder; the RTL keeps 5/2^17 (3.81e-5), because the estimate rests on integer counts and read from 3.00e-5 to 4.20e-5 on ladders that differ only away from code 76, and 0.81e-5 moves a reading by at most 0.07 °C | rtl/thermo_ctrl.sv |
| `make ladder-slopes` | each code's I_OUT slope at tt, ss_cold and ff_hot on the ladder as built, from which `make netlists` re-spaces the taps | spice/thermo_ladder_slopes.txt |
| `make trim-table` | the trim's gain table from the model at tt | model/trim_gains_tt.txt |
| `make model-parameters` | the model's typical parameters that the logic bench reads | model/parameters_tt.txt |
| `make curvature-left` | the error left after trim and correction on model parameter files, mean of 8 windows | doc/datasheet.rst |
| `make plots` | the datasheet's plots and table from the last sign-off run (needs matplotlib from PyPI) | doc/img, doc/datasheet_table.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, thermo_analog, the analog top that the benches include, and the ladder's tap table with the slopes it was generated from |
| rtl/ | thermo_ctrl and its d_cosim wrapper |
| model/ | the converter's real-number model, its testbench, its typical parameters and the trim's gain table (both generated, see their first lines) |
| plot/ | the script that draws the datasheet's plots |
| flow/ | the stock flow's configuration and the logic's timing constraints |
| layout/ | the Magic scripts that draw the ladder and the core |
| benches/ | ngspice decks, one per bench, and their shared drivers in benches/lib |
| tcl/ | the benches' measurement scripts and the make targets' scripts |
| tests/ | tcltest cases, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| sweeps/ | the rows that run outside CI, added to the sign-off configuration by their make target |
| doc/ | the design review table, the records of the runs outside CI, the pictures in doc/img, and a note on each design failure met in doc/notes |
