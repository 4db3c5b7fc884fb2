Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below came with a failing case worked by hand. The
table keeps the case, how serious it is, what we changed (or why we changed nothing) and the
bench, row or test of this project that covers it. Rows and benches are named as in
``signoff/thermo.toml`` and its limits. Where the covering part is not built yet, the finding
stands on ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Untrimmed slope at ff_hot came out +30% from R·C alone and −21% at ss_cold. With about
       6% (1σ) of mismatch, mean ±3σ reached +46% and −37% against ±30%, and a −3σ part at
       ss_cold needed more gain than the trim has.
     - serious
     - Typical centred 4% below the 100 Hz/K target. ROT swaps MB1/MB2 and the I_D1/I_D2
       mirrors at mid-window. Large loop devices for a 2% (1σ) mismatch budget.
     - Row ``slope_spread`` (bench ``spread``, 8 samples at three corners). Row
       ``trim_error`` (bench ``model``) on 8 samples at every corner, ss_cold included.
   * - R2
     - Trim gain steps scale with x·coth(x). With ΔV of 15 mV at code 76 the step from code 0
       was 0.709% at ss_cold and the reach at ff_hot −39.7%. The trim rows had been run at the
       corner temperatures instead of 27 °C.
     - serious
     - ΔV of 10 mV at code 76, the IREF copy into M5 at 0.66:1, segments sized against both
       resistor corners, trim rows run at 27 °C.
     - Rows ``trim_reach_down``, ``trim_reach_up`` and ``trim_step`` (bench ``trim`` at three
       corners, ``at = {temp = 27}``). The ladder and trim benches at both resistor corners
       against both process corners are in the crossing runs (``make crossings``,
       ``doc/crossings.rst``).
   * - R3
     - A pfet_01v8 input pair (threshold near −1.06 V, −1.14 V at −20 °C) follows VINT only to
       0.45 V at ss_cold and 1.62 V, so the OTA's tail collapses below VH.
     - serious
     - pfet_01v8_lvt input in the OTA and the VL comparator, nfet_01v8_lvt in the VH
       comparator.
     - Row ``ota_phase_margin`` (bench ``ota`` at VL and VH, tail headroom printed beside each
       margin) at ss_cold, which is 1.62 V. The OTA bench at ss with 1.98 V and at ff with
       1.62 V is in the crossing runs (``doc/crossings.rst``).
   * - R4
     - A one-pass trim from the geometric code table left the slope 3.5% high at ff_hot
       (±2.1 °C), because the count ratio between codes moves as 1 + x²/3. Single 20 ms
       readings added 0.37 °C.
     - serious
     - Two-pass trim that measures the chosen code and its neighbours, 16 windows a reading,
       and errors on missing, garbled, saturated or out-of-reach input.
     - tcltest ``trim`` (known answer on an uneven table, either order, missing, garbled,
       saturated and out-of-reach input). Row ``trim_error`` runs the procedure on the
       model at every corner and sample, from DOUT and VALID alone.
   * - R5
     - The error budget left out the ladder's second-order term, the loop delay and the
       mismatch bend, and summed to 1.9 to 2.8 °C against 1.5 °C.
     - serious
     - A fixed second-order correction in thermo_ctrl, zero at both trim points, with its
       constant from the model. A divider with a negative coefficient is the alternative.
     - thermo_ctrl's correction with K = 5/2^17 from the model at tt (``make curvature``),
       tcltest ``ctrl``, row ``trim_error`` at every corner and sample, rows
       ``logic_bench`` and ``logic_bench_coverage``.
   * - R6
     - The comparator tripped the latch at VDD/2, so its delay grew at least 6.7% over the
       supply range, which is 1.4 °C at ff_hot against 1.0 °C. The period formula counted one
       delay per ramp instead of two.
     - serious
     - The second stage pulls the latch input down through an nfet. Delay below 150 ns,
       moving less than 5 ns over the supply. Period 2·C·ΔVw/I + 2(t_H + t_L).
     - Row ``supply_shift`` (bench ``supply``) and the project's rows
       ``comparator_delay_vh``, ``comparator_delay_vl`` and ``comparator_delay_shift`` (bench
       ``comparator``, on each corner's own ramp).
   * - R7
     - 44 flops at about 0.04 pJ a cycle plus clock load draw about 1.3 µA at 1 MHz, not
       0.8 µA.
     - moderate
     - Logic budgeted at 1.3 µA, total 4.5 µA. Clock gating held in reserve.
     - Row ``supply_current`` (bench ``current``, the logic as the stock flow routes it, as
       kit cells at 1 MHz).
   * - R8
     - At ss_cold the I_D1 mirror gate needs about 120 µs on 100 nA, so start-up ran to about
       225 µs. A long reset let VINT rise to VDD, and the first window read 0.5 °C low while
       marked valid.
     - moderate
     - Minimum RST_N hold of 500 µs after VDD. Reset parks VINT inside the window. The first
       window after reset or a TRIM change is not reported.
     - Row ``startup`` (bench ``startup``), tcltest ``ctrl`` cases on the first window, rows
       ``reset_outputs`` and ``reset_coverage`` (bench ``reset`` in Icarus), the logic
       bench's reset in mid-window.
   * - R9
     - A fault reruns its whole row, and DRC, LVS and extraction had not been counted, so CI
       overran 30 minutes.
     - moderate
     - Faults budgeted as full reruns, the model bench held to 40 s a sample, 160 CPU minutes
       in all.
     - CI time recorded in the README.
   * - R10
     - The best res_high_po segment that the kit allows has +225 ppm/K in the kit's models,
       and no kit poly has a negative coefficient that ngspice honours.
     - serious
     - None within the kit's models. The ladder row stays pending and, after three recorded
       attempts, out of reach. The correction of R5 takes the curvature.
     - Row ``ladder_tc`` (bench ``ladder`` at three corners), pending
       ``thermo:spec:ladder_tc``.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, found the cases
below. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - DOUT is the macro's only data output, so the trim procedure can read a count only
       with OFFSET at 0. The curvature correction then still acts. With K near 1.43e-4
       (4.8 LSB removed at D = −80), a correctly trimmed part that counts 1093 at 0 °C and
       1433 at 85 °C reads about 1211 and 1657. The procedure sees 5.25 counts per kelvin
       instead of 4.0 and lowers a correct gain by about 24%. A model bench that hands the
       model's internal counts to the procedure would pass while no real part could be
       trimmed.
     - serious
     - The correction is bypassed while OFFSET is 0, so that DOUT is the raw count. The rule
       is written in thermo_ctrl's description, and the model and logic benches run the
       trim procedure from DOUT and VALID alone.
     - tcltest ``ctrl`` (``correction_bypass``), rows ``trim_error`` and ``logic_bench``.
   * - S2
     - A part at −30% slope needs its slope raised by 1/0.70 = 1.43, but 51 steps of at most
       0.7% above code 76 give at most 1.427 of gain, and the slope rises about 2.5% less than
       the gain (the sinh term and the loop delay). The reach rows check gain and the spread
       row checks spread, each on its own, so a slow part could ship untrimmable with every
       row met.
     - serious
     - Two project rows on the spread's own mismatch samples at every corner: the slope at
       code 127, mean −3σ, must reach 100 Hz/K, and the slope at code 0, mean +3σ, must stay
       below it. The centre code stays 76 while these rows are met.
     - Rows ``trim_cover_slow`` and ``trim_cover_fast`` (bench ``spread_reach``, 8 samples at
       three corners), run by ``make trim-cover`` outside CI and recorded in
       ``doc/trim_cover_runs.rst``.
   * - S3
     - ROT exchanged MB1/MB2 and the pfet mirrors in the plan, but not the nfet mirror that
       sinks the I_D1 copy from f2. Its ratio error ε moves I_OUT by ε/(exp(x) − 1) with x
       near 0.28, about 6.7ε of slope, so 0.33% of ε from 800 µm² devices alone would be
       2.2% of slope (1σ) against a 2% budget in all.
     - serious
     - ROT exchanges the diode and the sink of the nfet mirror too, by switches at their
       cascode drains, like the two pfet mirrors. Each of the six mirror devices is two
       20/20 units in series.
     - 16-sample core-only run in ``doc/core_mismatch.rst`` (0.25% of slope at 1σ, from
       8.6% on the first cut), row ``slope_spread``.
   * - S4
     - Neither core loop (through M2 and M4 and the feedback devices on b and d) had a
       stability check, and a DC bench gives a good I_OUT from an oscillating loop. Without
       compensation the loop d crossover would sit near 30 Mrad/s, where the channel transit
       time of a 20 µm device adds about 90° that quasi-static models leave out.
     - serious
     - A loop-gain bench by Tian's double injection at each feedback gate, both ROT states,
       codes 0, 76 and 127, every corner. The 5.5 pF compensation per loop keeps the
       crossover below 60 kHz, under a tenth of the loop devices' transit frequency.
     - Rows ``core_loop_margin`` (locked) and ``core_loop_crossover`` (project), bench
       ``core_loop``.

Review after the first cut
--------------------------

The first cut on transistors was read again with short mismatch runs, its benches and
measurements, and its logic with a trial of the stock flow, and the revised plan was read by
hand calculation. No requirement was eased. The locked row ``core_loop_margin`` came from
this review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Only MB1/MB2 rotated. The three mirror pairs that form I_D2 − I_D1 moved the slope by
       6.9 to 11.9% per mV on ΔV of 8 mV, so mismatch spread the untrimmed slope by 7.3%
       (1σ) at tt and the spread row read +66% at ff_hot.
     - serious
     - ROT exchanges diode and output in all three mirrors at their cascode drains, and the
       mirror devices are two 20/20 units each. The core's own slope spread fell from 8.6%
       to 0.25% (1σ) over 16 samples at tt.
     - Row ``slope_spread``, ``doc/core_mismatch.rst`` (``make core-mismatch``).
   * - F2
     - The comparators' offsets (11 mV and 5.8 mV at 1σ) moved the 0.39 V window by 3.2% of
       slope, and ROT did not touch them. Larger devices would have made them too slow for
       the supply row.
     - serious
     - ROT chops both comparators (inputs and first-stage drains exchanged) at the fast
       sizes, so each offset changes sign at mid-window.
     - Rows ``comparator_trip_offset`` and ``comparator_chop_residual`` (a planted 10 mV
       offset, bench ``comparator_trip``), ``comparator_spurious_trips`` and
       ``comparator_current`` (bench ``comparator_toggle``), the delay rows (bench
       ``comparator``), ``slope_spread``.
   * - F3
     - The plan scaled the loop crossover with I_D2 − I_D1 and predicted about 30° of margin
       at code 0 and ff_hot from the 53.5° measured at code 76.
     - serious
     - The loop-gain bench shows the prediction does not hold: node b is also held by M3,
       which carries I_D2, so loop b's crossover rises only 15% at code 0 and its margin
       stays near 70°. Loop d is the worse one, 54.6° at ff_hot, and hardly moves with the
       code. The 5.5 pF per loop is kept, and the layout holds the plates over the nfet
       array.
     - Rows ``core_loop_margin`` and ``core_loop_crossover`` at three corners.
   * - F4
     - The trim reach was checked as gain, while the slope reaches about 2.5% less. A slow
       part at mean −3σ at ss_cold needs a slope reach near 1.34. This is case S2 again.
     - serious
     - As S2.
     - Rows ``trim_cover_slow`` and ``trim_cover_fast`` (``make trim-cover``).
   * - F5
     - The spread bench read its slope at 22 and 32 °C from one to three periods at 50 ns
       steps, and the step alone moved it by 2.5 points (97.45 against 94.93 Hz/K).
     - serious
     - A centred difference at 7 and 47 °C, frequencies from a fixed count of whole
       periods, and a step for which halving moves the slope by less than 0.5%, shown at
       each corner.
     - Bench ``spread`` and its step-halving record in ``doc/notes/time_step.rst``.
   * - F6
     - Capacitance-only extraction hides the metal between the ladder's segments, 1 to 3 Ω
       a link, which is 1 to 3% of ΔV with metal's large coefficient.
     - moderate
     - The links are drawn short and wide (9 to 19 mΩ each, about 21 Ω in all) and carried
       in the ladder's schematic as ``res_generic_m1`` devices, which the extraction keeps.
     - Rows ``ladder_tc`` and ``nonlinearity`` on the drawn ladder; ``ladder_r76`` in
       ``signoff/ladder.toml``.
   * - F7
     - The supply-current bench took 13.5 minutes on the Yosys netlist, and the routed
       logic will be larger.
     - moderate
     - The bench averages over one DIR period of at least 32 clocks after a short settle.
     - Row ``supply_current``; run times in the README.
   * - F8
     - The integrator's source and sink copies sit at an inversion coefficient of 1 to 2, so
       about a sixth of their 2% mismatch moves the slope (0.35%).
     - minor
     - Budgeted, and left at their size while the spread row holds.
     - Row ``slope_spread``.

Changes after the plan
----------------------

Four changes of the later stages alter what the plan describes. They were made
and checked here, and no reviewer outside the work has read them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The correction as two array multipliers took the logic from 254 to 1,742 cells, and
       the current bench, whose run time follows the logic's devices, ran past 12 CPU
       minutes without an end.
     - moderate
     - A shift-and-add product over 14 clocks after the window, so the report comes 15
       clocks after the window's last clock instead of one. K rounded to 5/2^17 (the model
       gave 3.73e-5) so that K·D is one adder. The routed logic is still about three times
       the first cut. The current bench took about 24 minutes and ran past signoff's 30
       minutes in one CI run; with relaxed absolute tolerances, a clock that starts four
       clocks before the averaged period and a check that the logic counted every clock,
       it took 13.9 minutes in the CI run of 14f2f56.
     - tcltests ``ctrl``, ``cosim`` and ``ctrl_gatesim``, the logic bench on the RTL and on
       the routed netlist, row ``supply_current``.
   * - C2
     - The trim predicted its second-pass codes from the ladder's resistance ratios, and on
       the drawn core the slope follows them only to within 7% at the end codes, so the
       two passes ended 3.4% low at ss_cold (2.25 °C after trim).
     - serious
     - The gain table is each code's slope on the model at tt against code 76's (``make
       trim-table``).
     - Row ``trim_error`` on 8 samples at every corner.
   * - C3
     - The model's core fit of I5, n and an offset from three codes had no exact solution
       on the drawn core, which bends less with the code than the sinh law.
     - moderate
     - I5 exact at code 76 at each temperature, n (held within 1 to 6) and the offset by
       least squares at the end codes, at 40 °C.
     - Row ``model_agreement`` at code 76, and row ``trim_error`` through the trim.
   * - C4
     - The trim bench took I_OUT at 27 °C as the gain. On the slope, code 0 reached
       −39.85% and steps 0.718%.
     - moderate
     - Gain read as the 0 to 85 °C slope, taps re-spaced.
     - Trim rows and ``trim_resolution``.
