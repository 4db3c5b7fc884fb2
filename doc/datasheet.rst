diorite-thermo datasheet
========================

diorite-thermo is a temperature sensor macro for SKY130 (sky130A, 1.8 V devices). It reads
absolute temperature as a count of pulses in a 20 ms window and, after a two-point trim at
0 and 85 °C, reports the temperature from −20 to 100 °C in steps of 0.25 °C. A poly ladder
fed by a 100 nA reference sets a small gate difference ΔV, a translinear loop of
weak-inversion MOSFETs turns it into I_OUT = I5/(2 sinh(ΔV/nU_T)), close to
I5·nkT/(2qΔV), and a relaxation integrator turns I_OUT into pulses. The logic counts both
edges of the integrator's direction, subtracts the trimmed offset and removes the nominal
curvature. The principle is that of "A smart temperature sensor LSI using the subthreshold
characteristics of MOSFETs" (sections 2 and 3), with the paper's off-chip resistor replaced
by a trimmed on-chip ladder.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 52

   * - Pin
     - Direction
     - Value
     - Use
   * - VDD, VSS
     - supply
     - 1.8 V (1.62 to 1.98 V)
     - every block
   * - IREF
     - input
     - 100 nA into the pin
     - ladder current and every bias
   * - VREFC
     - input
     - 0.8 V
     - upper threshold of the integrator, the divider makes the lower one (0.4 V)
   * - CLK
     - input
     - 1 MHz
     - logic clock
   * - RST_N
     - input
     - active low
     - logic reset, latch set, integrator parked at the lower threshold
   * - TRIM[6:0]
     - input
     - from the trim procedure
     - gain trim, a higher code gives a higher gain, design centre 76
   * - OFFSET[11:0]
     - input
     - from the trim procedure
     - subtracted from the count, and 0 bypasses the curvature correction
   * - DOUT[12:0]
     - output
     - two's complement
     - the reading, 4 LSB per kelvin after trim, 0 at 0 °C, zero out of reset
   * - VALID
     - output
     - one CLK period high
     - a new DOUT, low out of reset
   * - ROT
     - internal
     - toggles once a window
     - from the logic to the core and the comparators (not a pin of the macro)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - −20 °C
     - 27 °C
     - 100 °C
   * - IREF
     -
     - 100 nA
     -
   * - VREFC
     -
     - 0.8 V
     -
   * - CLK
     -
     - 1 MHz
     -
   * - RST_N hold after VDD is in range
     - 500 µs
     -
     -

Reading
-------

Each window holds 20,000 clocks. The logic counts both edges of DIR, toggles ROT after half
the window and, at the window's end, registers D = count − OFFSET. A shift-and-add
multiplier then forms the correction over 14 clocks, and

    DOUT = D + round(K·D·(D − 340)),  K = 5/2^17,

appears 15 clocks after the window's last clock, with VALID high for one clock. The next
window starts on the clock after the last one, so no edge is lost. The correction is zero at
both trim points (D = 0 at 0 °C and 340 at 85 °C), rounds half up for either sign and
saturates DOUT at 4095 and −4096. The temperature is DOUT/4 in °C. The count saturates at
4095 before OFFSET is taken off.

While OFFSET is 0 the correction is bypassed and DOUT is the raw count, which is what the
trim procedure reads.

Trim procedure
--------------

The trim sets TRIM so that the count rises by 4 per kelvin and OFFSET so that D is 0 at
0 °C. It needs readings at two temperatures, 0 and 85 °C, each the 16 DOUT values of
back-to-back windows with OFFSET at 0. The procedure is ``tcl/trim.tcl``, and it works in
two passes on a tester log of one reading a line. The example below is the converter model
at tt (``model/parameters_tt.txt``), read through thermo_ctrl as a tester would read the
part. The first pass reads code 76 at both points:

.. code-block:: text

    # code  temperature  16 window counts
    76 0   1136 1136 1136 1136 1136 1136 1136 1136 1136 1136 1136 1136 1136 1136 1136 1136
    76 85  1458 1459 1458 1459 1459 1458 1459 1459 1458 1459 1459 1458 1459 1459 1458 1459

``tclsh tcl/trim.tcl tester.log`` answers ``READ 83 84 85``. The slope at code 76 is
3.80 counts per kelvin, and the gain table ``model/trim_gains_tt.txt`` puts the nearest
gain to 4/3.80 at code 84, which is read with its two neighbours. After those six readings
are appended,

.. code-block:: text

    83 0   1190 1191 1190 1191 1191 1191 1190 1191 1191 1190 1191 1191 1190 1191 1191 1190
    83 85  1529 1528 1529 1528 1529 1528 1529 1528 1529 1528 1529 1528 1529 1528 1529 1528
    84 0   1198 1199 1199 1198 1199 1199 1198 1199 1199 1198 1199 1199 1198 1199 1199 1198
    84 85  1538 1539 1539 1539 1539 1538 1539 1539 1539 1539 1538 1539 1539 1538 1539 1539
    85 0   1206 1207 1206 1207 1207 1207 1206 1207 1207 1206 1207 1207 1206 1207 1207 1206
    85 85  1549 1549 1549 1549 1549 1549 1549 1549 1549 1549 1549 1549 1549 1549 1549 1549

the same command prints ``TRIM 84`` and ``OFFSET 1199``. The tool keeps the code whose
measured slope is nearest 4 counts per kelvin. OFFSET is the mean window count at the two
points less 170, so that the small gain step left after trim splits its error about
42.5 °C. A missing, non-integer, negative or saturated count, equal temperatures, a slope
beyond the codes' reach or an OFFSET outside 0 to 4095 stops the tool with a message and
status 1. The gain table is each code's slope on the model at tt against code 76's
(``make trim-table``). It differs from the ladder's resistance ratios by up to 7%, because
the core's residual offset compresses the gain, and with the resistance ratios as its table
the two passes ended 3.4% low at ss_cold.

Integration notes
-----------------

- Hold RST_N low for at least 500 µs after VDD is in range. Reset parks the integrator
  inside its window and sets the latch.
- The first window after reset is not reported. With a nonzero TRIM the logic restarts
  three clocks after release, so the first VALID comes about 40 ms and 18 clocks after
  release.
- A change of TRIM restarts the window about three clocks later, and the window after the
  restart is not reported either. A report already being formed when the change arrives
  still comes out.
- TRIM and DIR pass through two-flop synchronizers. OFFSET is read at each window's end and
  should be held static.
- The trim tables and the curvature constant are those of the typical corner.

Characteristics
---------------

Every figure below comes from ``signoff run signoff/thermo.toml`` in the ``.ci/run`` of
commit ea398dc on 2026-12-25 (50 minutes on 8 cores). Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V,
−20 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 °C, low). "Worst" is the
figure nearest its limit, at the corner named under "Where", and the source says whether it
comes from the model, from transistors (with the ladder and the core simulated from their
extracted layouts and every other block from its schematic), from the RTL or from the
routed layout. The rows are the specification's and the project's own. The ladder's
coefficient misses its row, and three recorded attempts showed it out of reach with the
kit's resistors. The stretch rows gate nothing.

.. include:: datasheet_table.rst

Not in the table: the trim-cover rows run outside CI (``make trim-cover``). The slope at
code 127 reads 105.84 Hz/K at ss_cold (mean −3σ, at least 100) and at code 0 75.06 Hz/K at
ff_hot (mean +3σ, at most 100). The crossing runs (``make crossings``) meet every row except
the VH comparator's delay at ss, 1.62 V and 100 °C (156.7 ns against the project's 150 ns),
where its change over the supply range is 2.44 ns, inside the 5 ns that the supply row's
budget needs.

Curvature
---------

After a two-point trim the reading still bends, because the ladder's resistance rises with
temperature (+217 ppm/K first order, with a second-order term), and the sinh term, the loop
delay and the core's slope factor add to it. On the model at tt without the correction the
error after trim runs from −0.34 °C at −20 °C through +0.19 °C between 30 and 40 °C to
−0.28 °C at 100 °C. The logic's correction with K = 5/2^17 (``make curvature`` reads
3.00e-5 on the model at tt) takes that to within ±0.19 °C at tt. K is the tt constant, and
the other corners bend a little differently, so the error left after the correction is:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - °C
     - tt
     - ss_cold
     - ff_hot
   * - −20
     - −0.13
     - −0.06
     - −0.13
   * - 0
     - −0.09
     - −0.06
     - −0.03
   * - 20
     - −0.16
     - −0.13
     - −0.06
   * - 40
     - −0.06
     - −0.03
     - +0.06
   * - 60
     - −0.09
     - −0.06
     - +0.06
   * - 80
     - 0.00
     - 0.00
     - +0.22
   * - 100
     - −0.06
     - 0.00
     - +0.25

Each entry is the mean of 8 windows of the model without mismatch, trimmed by the
procedure, so it carries about ±0.03 °C of count quantization. The worst is +0.25 °C at
100 °C at ff_hot. The entries come from ``make curvature-left`` on the parameter files
that the model bench of the CI run above left at each corner (``model_parameters.txt`` in
its run folders). With mismatch and a single window a conversion, the error after trim is
at most 0.5 °C (row ``trim_error``).

Plots
-----

.. image:: img/iout_temperature.png

.. image:: img/error_after_trim.png

.. image:: img/frequency_supply.png

The drawn blocks are shown in the README (``img/thermo_ladder.png`` and
``img/thermo_core.png``). The plots are drawn by ``make plots`` (``plot/datasheet.py``)
from the output of the sign-off run named under Characteristics.
