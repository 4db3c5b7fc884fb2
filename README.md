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
| OFFSET[11:0] | input | near 1093 after trim | subtracted from the count |
| DOUT[12:0] | output | two's complement | count − OFFSET, zero out of reset |
| VALID | output | one clock high | a new DOUT |

The logic does not report the first window after reset or after a change of TRIM. When the
curvature correction is added, it will be bypassed while OFFSET is 0, so that DOUT then
carries the raw count that the trim procedure reads.

## Results

Every figure below comes from the schematic netlists (with junction areas and estimated
wire loads), simulated in ngspice by `signoff run signoff/thermo.toml` on 2026-12-23, the
CI run of this version. No figure comes from an extracted layout or from the model yet. The
rows are the specification's. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −20 °C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 °C, low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| I_OUT nonlinearity, −20 to 100 °C (core) | ≤ 0.8 °C | 0.279 | 0.215 | 0.366 | met on the schematic; the extracted core is not drawn yet |
| Ladder first-order coefficient (ladder) | ±200 ppm/K | +225.9 | +227.4 | +222.6 | missed, first recorded attempt |
| Untrimmed slope, mean ±3σ of 8 samples (spread) | ±30% | −28.9 to +27.5 | −35.6 to −5.4 | −9.2 to +66.1 | missed at ss_cold and ff_hot |
| Trim reach down at 27 °C (trim) | ≤ −40% | −40.49 | −40.92 | −40.04 | met |
| Trim reach up at 27 °C (trim) | ≥ +40% | +41.92 | +42.43 | +41.31 | met |
| Largest trim step at 27 °C (trim) | ≤ 0.7% | 0.690 | 0.697 | 0.682 | met |
| Supply shift, 1.62 to 1.98 V (supply) | ≤ 1.0 °C | 0.62 | 0.59 | 0.62 | met |
| OTA phase margin, worse window end (ota) | ≥ 55° | 68.5 | 70.0 | 67.1 | met |
| Supply current with the logic clocked (current) | ≤ 6 µA | 3.17 | | | met |
| Logic count against DIR edges (whole) | ±1 count | 0 | 0 | 0 | met (conversion_typical and conversion) |
| Reset release to second toggle (startup) | ≤ 200 µs | 31.2 | 45.8 | 19.7 | met |
| VH comparator delay, the project's row (comparator) | ≤ 150 ns | 143.9 | 152.2 | 121.7 | missed at ss_cold |
| VL comparator delay, the project's row (comparator) | ≤ 150 ns | 140.2 | 165.2 | 41.4 | missed at ss_cold |
| Comparator delay change over the supply (comparator) | ≤ 5 ns | 1.69 | 3.65 | 2.83 | met |

The untrimmed pulse frequency at code 76 is 30.1 kHz at 22 °C and 31.1 kHz at 32 °C at tt
(96.3 Hz/K, 3.7% below the 100 Hz/K target). That comes from the spread bench run with no
mismatch, `signoff sim signoff/thermo.toml spread --corner tt --samples 0`, on the
schematic. In the CI run the whole-circuit benches count 15, 11 and 24 DIR edges in their
250 µs window at tt, ss_cold and ff_hot.

Rows whose part comes later (the converter model and its agreement, the trim error, the
logic bench, the reset test and the OpenROAD flow) are not measured, and stand with every
unmet row on `signoff/pending`, which CI prints.

## Layout

The ladder and the core are drawn by Magic Tcl scripts (layout/thermo_ladder.tcl and
layout/thermo_core.tcl) from the kit's device generators, wired in the script. `make layout`
writes their GDS and `make extracted` the netlists that every bench simulates. Each block has
its own sign-off configuration (signoff/ladder.toml and signoff/core.toml) with DRC, LVS and
one row on that block alone.

| Block | Size | Drawing |
|---|---|---|
| thermo_ladder | 408 × 308 µm | ![thermo_ladder](doc/img/thermo_ladder.png) |
| thermo_core | 347 × 322 µm | ![thermo_core](doc/img/thermo_core.png) |

In the core, each pair that ROT exchanges sits in a common-centroid quad, the loop and bias
units form one common-centroid array with dummies, and the compensation MIM capacitors lie
over the nfets. The ladder's segments stand side by side in rows with end dummies, and the
metal links between them are short and wide and carried in the ladder's schematic as
res_generic_m1 devices. The pictures come from the GDS (`make image`).

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE and d_cosim, Magic,
Verilator, Yosys, Icarus Verilog, and tclsh 8.6 with tcllib. The sky130A kit must be under
`$PDK_ROOT`.

The main job is one whole-circuit conversion at tt, with the logic in d_cosim over a
250-clock window. It prints the logic's count and the pulse frequency:

    make convert

The tests of the project's own measurement code, generators and logic, ending with a line
"N passed, N failed" (a test file that fails to load fails the run):

    make test

`make all` builds the Verilator libraries for d_cosim, the gate-level netlist of the logic
on sky130_fd_sc_hd, the generated netlists, the layouts and their extracted netlists. One
bench at one corner, while designing:

    signoff sim signoff/thermo.toml core --corner tt

`.ci/run` installs what it needs, builds everything, runs the tests and then `signoff run`
on signoff/thermo.toml, signoff/ladder.toml and signoff/core.toml.

These runs are longer than CI allows and are make targets. Their records are committed:

| Target | What it runs | Record |
|---|---|---|
| `make trim-cover` | rows trim_cover_slow and trim_cover_fast, 8 mismatch samples at each corner | doc/trim_cover_runs.rst |
| `make crossings` | each block's shortest bench at six crossings of process, supply, temperature and passives | doc/crossing_runs.rst, doc/crossings.rst |
| `make core-mismatch` | the core alone on 16 fixed seeds at tt, with and without the full rotation | doc/core_mismatch.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, and thermo_analog, the analog top that the benches include |
| rtl/ | thermo_ctrl and its d_cosim wrapper |
| synth/ | the Yosys script for the gate-level netlist |
| layout/ | the Magic scripts that draw the ladder and the core |
| benches/ | ngspice decks, one per bench, and their shared drivers in benches/lib |
| tcl/ | the benches' measurement scripts and the make targets' scripts |
| tests/ | tcltest cases, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| sweeps/ | the rows that run outside CI, added to the sign-off configuration by their make target |
| doc/ | the design review table, the records of the runs outside CI, the pictures in doc/img, and a note on each design failure met in doc/notes |
