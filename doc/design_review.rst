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
       ``trim_error`` at ss_cold comes with the model (pending ``thermo:spec:trim_error``).
   * - R2
     - Trim gain steps scale with x·coth(x). With ΔV of 15 mV at code 76 the step from code 0
       was 0.709% at ss_cold and the reach at ff_hot −39.7%. The trim rows had been run at the
       corner temperatures instead of 27 °C.
     - serious
     - ΔV of 10 mV at code 76, the IREF copy into M5 at 0.66:1, segments sized against both
       resistor corners, trim rows run at 27 °C.
     - Rows ``trim_reach_down``, ``trim_reach_up`` and ``trim_step`` (bench ``trim`` at three
       corners, ``at = {temp = 27}``). The crossing run of the ladder at both resistor corners
       is pending (``crossing_runs``).
   * - R3
     - A pfet_01v8 input pair (threshold near −1.06 V, −1.14 V at −20 °C) follows VINT only to
       0.45 V at ss_cold and 1.62 V, so the OTA's tail collapses below VH.
     - serious
     - pfet_01v8_lvt input in the OTA and the VL comparator, nfet_01v8_lvt in the VH
       comparator.
     - Row ``ota_phase_margin`` (bench ``ota`` at VL and VH, tail headroom printed beside each
       margin) at ss_cold, which is 1.62 V. The crossing runs are pending (``crossing_runs``).
   * - R4
     - A one-pass trim from the geometric code table left the slope 3.5% high at ff_hot
       (±2.1 °C), because the count ratio between codes moves as 1 + x²/3. Single 20 ms
       readings added 0.37 °C.
     - serious
     - Two-pass trim that measures the chosen code and its neighbours, 16 windows a reading,
       and errors on missing, garbled, saturated or out-of-reach input.
     - The trim procedure and its tcltest cases are not built yet (pending
       ``trim_procedure``), nor is row ``trim_error``.
   * - R5
     - The error budget left out the ladder's second-order term, the loop delay and the
       mismatch bend, and summed to 1.9 to 2.8 °C against 1.5 °C.
     - serious
     - A fixed second-order correction in thermo_ctrl, zero at both trim points, with its
       constant from the model. A divider with a negative coefficient is the alternative.
     - The correction comes with the model (pending ``curvature_correction``), then row
       ``trim_error`` at every corner and sample, and the logic bench.
   * - R6
     - The comparator tripped the latch at VDD/2, so its delay grew at least 6.7% over the
       supply range, which is 1.4 °C at ff_hot against 1.0 °C. The period formula counted one
       delay per ramp instead of two.
     - serious
     - The second stage pulls the latch input down through an nfet. Delay below 150 ns,
       moving less than 5 ns over the supply. Period 2·C·ΔVw/I + 2(t_H + t_L).
     - Row ``supply_shift`` (bench ``supply``, both supplies in one deck) and the project's
       rows ``comparator_delay`` and ``comparator_delay_shift`` (bench ``comparator``).
   * - R7
     - 44 flops at about 0.04 pJ a cycle plus clock load draw about 1.3 µA at 1 MHz, not
       0.8 µA.
     - moderate
     - Logic budgeted at 1.3 µA, total 4.5 µA. Clock gating held in reserve.
     - Row ``supply_current`` (bench ``current``, synthesized logic as kit cells at 1 MHz).
   * - R8
     - At ss_cold the I_D1 mirror gate needs about 120 µs on 100 nA, so start-up ran to about
       225 µs. A long reset let VINT rise to VDD, and the first window read 0.5 °C low while
       marked valid.
     - moderate
     - Minimum RST_N hold of 500 µs after VDD. Reset parks VINT inside the window. The first
       window after reset or a TRIM change is not reported.
     - Row ``startup`` (bench ``startup``), tcltest ``ctrl`` cases on the first window. The
       reset test in Icarus is pending (``thermo:spec:reset_outputs``).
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

A second reading of the plan and the specification, with nothing simulated, found the case
below. It held for the plan as written.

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
       is written in thermo_ctrl's description, and the logic bench will run the trim
       procedure from DOUT and VALID alone. thermo_ctrl has no correction yet, so DOUT is
       count − OFFSET today and the case cannot occur.
     - Pending ``curvature_correction`` and ``thermo:spec:logic_bench``. The whole bench
       reads the raw count through DOUT with OFFSET at 0.
