Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases by hand from the kit's model cards and ran no
simulation. Each row below is a fault they could show, the change made to the plan, and the bench,
test or run that covers it. A row whose covering run is not yet in CI says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Up-step from VR2 to VR1 at ss_hot and ss_cold, 90 mA into 500 pF. The dip budget held only
       the dead time, yet 1.2 ns of dead time plus gate edges of 2 to 4 ns gives a 330 to 410 mV dip.
     - blocker
     - The whole handover gap, both gate edges included, is budgeted at 1.5 ns at ss. Final driver
       edges take at most 1 ns, and the dead time is 0.2 to 0.8 ns at every corner.
     - Step bench (``benches/step.sp``: ``dip_mv``, ``handover_gap_ns``) and row ``bbm_dip`` of the
       record bench.
   * - 2
     - Ascending power-up at tt with ENV in band 1. VR2 ramps below OUT at 2.0 V, a weak keeper pulls
       VMAX2 and gate 2 toward VR2, and switch 2 carries several mA from OUT into VR2.
     - blocker
     - A rail monitor drives pg. Every switch is off and the state-driven ties are idle until all
       rails exceed 90% of nominal. Weak keepers were removed.
     - Power-up bench (``benches/powerup.sp``), row ``powerup_off_current``.
   * - 3
     - ENV jumps from band 0 to band 3 (or RST_N is released in band 3) at tt. Gate 4 and VMAX4 stay
       near 1.7 V while OUT reaches 3.2 V, so switch 4 sinks about 0.25 A into VR4 with its junction
       more than 1 V forward biased. At ff the rail tie still held VMAX2 at VR2 after 0.2 ns of dead
       time.
     - major
     - A strong output tie Md on above[n] (about 80 mA at 1 V/ns) and a rail tie Mc released inside
       the dead time. Forward bias is held to 0.3 V on every junction.
     - Step bench (band 0 to 3 jump, 50 ns staircase: ``reverse_current_ma``,
       ``forward_bias_mv``), and ``forward_bias_mv`` of the record and power-up benches.
   * - 4
     - An envelope peak 0.35 to 2 mV past the 0.905 V up-trip. A corner whose trip sits 1.5 mV higher
       never trips, and a 0.5 mV/ns crossing cannot settle in 30 ns from the trip level.
     - major
     - A crossing that passes the trip level by less than 15 mV is optional. Comparator delay is
       specified on a 0.5 mV/ns ramp at ss_cold.
     - Record measurement tests (tangent peak, slow crossing in ``tests/``), comparator
       common-mode bench (``benches/comparator_cm.sp``) for the delay, record bench at every corner.
   * - 5
     - An excursion above the 0.805 V up-trip that returns 27 ns later. The expected sequence has no
       step, while the 10 ns dwell rule measures two extra steps at every corner.
     - major
     - Crossings within 30 ns form a cluster with one required net step. Steps are matched within
       30 ns, and the 10 ns dwell only detects steps.
     - Record measurement tests with 27 ns and 33 ns excursions and a reversal.
   * - 6
     - About 20 whole-circuit transients of 4 to 8 CPU-minutes and 10 power-up runs come to about 190
       CPU-minutes before layout and logic, far past the 30-minute CI aim.
     - major
     - Faults are aimed at short benches, a corner gets three power-up runs, and the plan keeps a
       CPU table held to the record's CPU time measured at the first landing.
     - CPU table and CI wall time in the README.
   * - 7
     - The power-up bench ramped rails up only and read rail-pin current, where a 10 mA reverse
       current can hide behind well charging. It judged the wells only after settling.
     - major
     - Power-down in both orders with VDD last, VREF ramping with VDD, a run in band 3, current read
       from each switch device, and transient forward bias printed.
     - Power-up bench, rows ``powerup_off_current`` and ``powerup_nwell``.
   * - 8
     - The 0.90 V comparator at 1.08 V and -40 C. Loads sit near 0.55 V and the tail near 0.49 V, so
       the pair has about 60 mV of VDS and leaves saturation.
     - major
     - The input range is 0.55 to 1.05 V with the pair saturated at 1.08 V and -40 C.
     - Comparator common-mode bench at ss_cold. The crossings outside CI are not yet run.
   * - 9
     - Ammeters at the rail sources count the 10 uF capacitors recovering after the band holds
       (82 nJ against about 290 nJ), so efficiency reads 75 to 80%.
     - minor
     - Each rail ammeter sits between the capacitor branch and the pin.
     - Bench fixture (``benches/fixture.inc``), energy-integral test in ``tests/``, record bench at
       tt.
   * - 10
     - ENV rises at 40 mV/ns through 0.70 and 0.80 V, 2.5 ns apart. A cancelled middle level leaves
       OUT falling freely for 3.7 ns, a 430 mV dip.
     - minor (the record's slopes keep crossings 14 ns apart)
     - Turn-on delays restart from each decoder edge, and the handover gap is held on two- and
       three-level jumps.
     - Step bench, select codes 2.5 ns apart across two and three thresholds. The ss_cold and
       ff_hot runs are not yet in CI.

The reviewers found these sound: ss_hot as the worst drop corner, VR1 at +3% (3.296 V) within the
3.3 V rating of every hv device, the drop, quiescent, ladder loading and kickback budgets, the
threshold-error budget against the kit's mismatch data, efficiency near 94 to 95% at tt, RST_N
assertion, and the wrong but safe level that a bubble code or a stuck comparator gives.
