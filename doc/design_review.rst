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
     - Step bench (``benches/step.sp``), rows ``step_handover_gap`` and ``step_dead_time``, and row
       ``bbm_dip`` of the record bench.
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
     - Step bench (band 0 to 3 jump, 50 ns staircase), rows ``step_reverse_current`` and
       ``step_forward_bias``, and rows ``record_forward_bias`` and ``powerup_forward_bias``.
   * - 4
     - An envelope peak 0.35 to 2 mV past the 0.905 V up-trip. A corner whose trip sits 1.5 mV higher
       never trips, and a 0.5 mV/ns crossing cannot settle in 30 ns from the trip level.
     - major
     - A crossing that passes the trip level by less than 15 mV is optional. Comparator delay is
       specified on a 0.5 mV/ns ramp at ss_cold.
     - Record measurement tests (``tests/test_record_measure.py``: tangent peak, slow crossing), comparator
       common-mode bench (``benches/comparator_cm.sp``) for the delay, record bench at every corner.
   * - 5
     - An excursion above the 0.805 V up-trip that returns 27 ns later. The expected sequence has no
       step, while the 10 ns dwell rule measures two extra steps at every corner.
     - major
     - Crossings within 30 ns form a cluster with one required net step. Steps are matched within
       30 ns, and the 10 ns dwell only detects steps.
     - Record measurement tests (``tests/test_record_measure.py``) with 27 ns and 33 ns
       excursions and a reversal.
   * - 6
     - About 20 whole-circuit transients of 4 to 8 CPU-minutes and 10 power-up runs come to about 190
       CPU-minutes before layout and logic, far past the 30-minute CI aim.
     - major
     - Faults are aimed at short benches, a corner gets three power-up runs, and the plan keeps a
       CPU table held to the record's CPU time measured at the first landing.
     - CPU table and CI wall time in the README, from each landing's clean-clone CI run. The faults
       now rerun short benches (the power-path fault the mixed bench), and the benches simulate only
       what they measure (CPU time note).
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
     - Comparator common-mode bench (``benches/comparator_cm.sp``), rows
       ``comparator_pair_margin_070`` and ``comparator_pair_margin_090`` at every corner. At the
       crossings outside CI (``make crossings``), ff at 85 C and 1.08 V misses both margins (-51.0
       and -46.0 mV), listed as corner_crossings.
   * - 9
     - Ammeters at the rail sources count the 10 uF capacitors recovering after the band holds
       (82 nJ against about 290 nJ), so efficiency reads 75 to 80%.
     - minor
     - Each rail ammeter sits between the capacitor branch and the pin.
     - Bench fixture (``benches/fixture.inc``), energy-integral test in
       ``tests/test_record_measure.py``, record bench at tt.
   * - 10
     - ENV rises at 40 mV/ns through 0.70 and 0.80 V, 2.5 ns apart. A cancelled middle level leaves
       OUT falling freely for 3.7 ns, a 430 mV dip.
     - minor (the record's slopes keep crossings 14 ns apart)
     - Turn-on delays restart from each decoder edge, and the handover gap is held on two- and
       three-level jumps.
     - Step bench (select codes 2.5 ns apart across two and three thresholds), run at every
       corner by ``signoff run``, rows ``step_handover_gap`` and ``step_dead_time``.

The reviewers found these sound: ss_hot as the worst drop corner, VR1 at +3% (3.296 V) within the
3.3 V rating of every hv device, the drop, quiescent, ladder loading and kickback budgets, the
threshold-error budget against the kit's mismatch data, efficiency near 94 to 95% at tt, RST_N
assertion, and the wrong but safe level that a bubble code or a stuck comparator gives.

Changes after the review
------------------------

The power path was changed after the review to close the forward-bias and backward-current cases
of findings 3 and 10. These changes alter the body selection of the plan, so they were given the
same review: a reviewer with no part in them read the requirements, the plan and the list below, and
worked cases by hand from the kit's model cards without simulation.

- Each body selector of switches 2 to 4 has a third tie Me from OUT to its well, gated by the next
  rail down, which carries the well past its rail on jumps.
- The rail tie Mc is on whenever ABOVEn is low, including reset, and it is always on in switch 1.
- The output-tie enable takes the falling edge of its level shifter's complement through a local
  inverter, held low from the 1.2 V side while ABOVEn is low. Ma is 400 um wide.
- Driver 1's final pull-up sits on the VR1 rail bus in its own n-well, which relies on OUT never
  rising above VR1.

The review of these changes found the faults below. A change for findings 11 and 12 was tried as
their rows say and then reverted, so every finding stays open on the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Proposed fix
     - Covered by
   * - 11
     - Power-up with the rails in descending order at tt, pg low. VR2 is at 2.4 V while VR3 is
       still at 0 V, so Me2 (gate on VR3) sees 2.4 V of gate drive. Me2 in series with Mc2 drives
       OUT to about 2.0 V with about 80 mA from VR2. Me4 fights Mc4 (tied to VR4 at 0 V), leaves
       VMAX4 near 1.5 V and forward biases switch 4 by about 0.5 V. The mirror case occurs on the
       ascending power-down.
     - blocker
     - Drive the gate of Me from ABOVEn (low through a 1.2 V-driven NMOS while ABOVEn is high, at
       VMAXn otherwise), so Me is off whenever pg or RST_N is low.
     - Power-up bench, second run, at tt and ss_cold (row ``powerup_off_current``). The bench
       does not yet reach this point.

       Tried: the gate of Me was driven from ABOVEn (a 60 um hv NMOS from the core-side ABOVEn and a
       buffer from ABOVEF), and Me was put in series with a device gated by the next rail down, because
       Me gated from ABOVEn alone forward biased switch 4 by 0.55 V at the pg edge. The power-up
       bench at tt then passed the pg rise of the first run with at most 173 mV of forward bias
       but stopped at the pg fall. The change was reverted, because in the same ``signoff run`` the
       step bench's backward current at tt rose from 0.93 to 19.5 mA and the record's dip at
       ss_hot from 148 to 284 mV (doc/notes/powerup-stall.md).
   * - 12
     - RST_N asserted in band 3 at tt, OUT near 3.13 V. Mc3 pulls VMAX3 toward 2.0 V against Me3,
       so VMAX3 sits near 2.16 V, and switch 3 conducts about 80 mA backward with its output
       junction about 0.97 V forward biased (switch 4 about 0.26 A). The band 3 power-down run
       gives about 19 mA through switch 3.
     - blocker
     - Enable Mc only while switch n conducts or turns off, as the plan had it, or stack it with a
       device gated by OUT.
     - Power-up bench, third run, and an RST_N assertion in band 3 at tt, ff_hot and ss_cold.

       Tried: Mc was enabled by ABOVED low while SELn is high and by GATEHI low once SELn has
       fallen, so it is off in reset and while a lower rail is selected. It was reverted together
       with the change of finding 11. The third power-up run and the band 3 RST_N case are not run
       yet.
   * - 13
     - Me conducts only once OUT exceeds the next rail down by a threshold. At ss_cold that leaves
       a window of 0.31, 0.41 and 0.7 V above VR2, VR3 and VR4 where the well of an off switch is
       held by nothing fast, and Me4 duplicates Mb4.
     - major
     - The ABOVEn-driven gate of finding 11, which turns Me on within about 1 ns of the decoder
       edge, or hold the incoming switch until Md is on.
     - Step bench, rows ``step_forward_bias`` and ``step_reverse_current``.
   * - 14
     - The dead time spreads from 0 to 3.3 ns over corners. Zero overlap on the VR1 to VR4
       down-step puts about 1.1 A of shoot-through into VR4, and 3.3 ns on an up-step from
       2.33 V gives a 0.54 V dip.
     - major
     - Gate each turn-on on the sensed outgoing gate, restarting from each decoder edge.
     - Step bench, rows ``step_dead_time`` and ``step_handover_gap``, at every corner.

The reviewer found sound: driver 1's pull-up on VR1, since OUT stays at or below VR2 whenever VR1
is low, Me on down-steps, which never pulls a well below its rail, Me's idle leakage (tens of uA at
ff_hot), and device stress, since no node rises above VR1 at +3% (3.296 V).

The sensed power path now in the design replaces Me and the state-timed ties, as findings 15
to 20 below describe, so these four rows are now covered there. Finding 11 is removed with Me,
whose gate on the next rail down let it conduct while that rail was absent. For finding 12, Mc is
permitted only while OUT is below VRn + w and is released once above[n] is high and the switch is
off. For finding 13, a statically biased output-side device Mf and a wider Mb (1000 um) carry an
arriving well. For finding 14, the on-flag interlock replaces the delay-set dead time. The rows
that cover findings 13 and 14 (``step_forward_bias``, ``step_reverse_current``,
``step_dead_time``, ``step_handover_gap``) are still missed and stay on the pending list with
their figures.

Review of the revised power path
--------------------------------

After the first landing the body selection and the dead time were changed again (ties enabled by
the state and permitted by a local sense of OUT, an on-flag interlock in the drivers), the drawn
bank got its own configuration, and the changed plan was reviewed. One review came as a written
list of cases from the plan and the specification (findings 15 to 17). One reviewer read the
requirements, the changed plan and the first landing's figures and worked cases by hand
(findings 18 to 21). A record of another seed, played on the first landing, gave finding 22.
Findings 11 to 14 above are closed by the same rebuild, as their rows now say.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Rails up, pg rises with ENV in band 1 and OUT still at 0 V. above[4] turns the output tie
       Md4 on, VMAX4 and gate 4 fall toward 0 V within about 1 ns, and switch 4 conducts far more
       than 1 mA from VR4 with its junction forward biased. In band 3 switches 2 to 4 do the same.
     - blocker
     - Every tie is enabled by the state and permitted by a local sense of OUT against VRn. Md
       conducts only while OUT is above VRn - w.
     - Power-up bench (``benches/powerup.sp``), pg rise in bands 1 and 3, rows ``powerup_off_current``
       and ``powerup_forward_bias``. Md is permitted by the UP sense of each selector
       (``circuits/body_selector2.sp`` to ``body_selector4.sp``). At ss_cold pg dropped for 14 ns
       after its rise and a stale UP sense armed Md4 when it rose again (5.85 mA, 566 mV). The UP
       sense of selector 4 is now cleared while above[4] is low (power-up pg rise note).
   * - 16
     - Band 1 to band 0. OUT settles at 1.63 V, 0.37 V under VR3 and inside the pair's dead band,
       with above[3] low and the rail tie released, so VMAX3 and gate 3 drift below VR3.
     - major
     - While a switch is off, a tie holds its well at the higher of VRn and OUT. A well may float
       only briefly, above both terminals.
     - Step bench, every off-switch well read late in bands 0, 1 and 2 after a down-step, row
       ``step_offwell_forward_bias``.
   * - 17
     - The specification sets settling with the bank extracted. 27 ns on the schematic bank plus
       about 4 ns of wiring on the comparators and shifter latches would miss 30 ns unseen.
     - major
     - Every whole-circuit bench simulates the extracted bank through its layout key, and the bank
       has a configuration of kind analog.
     - ``signoff/ortdss.toml`` lists comparator_bank as a leaf with its layout, so row ``settling`` is
       judged on the extracted bank. ``signoff/comparator_bank.toml`` (kind analog) holds DRC, LVS and
       the threshold rows.
   * - 18
     - RST_N asserted in band 3 at tt. OUT falls from 3.04 to 2.1 V in 4.6 ns while a replica
       node discharged by 1 uA falls 0.15 to 0.3 V, so Md2 stays on, drags VMAX2 down with OUT,
       and switch 2 conducts about 60 mA as a diode for 10 to 30 ns.
     - blocker
     - The sense follows OUT both ways, with w plus slew times sense delay within 0.25 V, and Md
       is also disarmed by above[n] low.
     - Step bench, jumps from band 3 to bands 1 and 0 printing VR2 - VMAX2 and switch 2 current, rows
       ``step_forward_bias`` and ``step_reverse_current``. Power-up bench, RST_N asserted in band 3,
       row ``powerup_forward_bias``. The falling senses are about four times faster than before
       (HI 3.9 to 4.2 ns and UP 2.4 ns after the crossing at tt), but not within the 0.2 ns that
       the rule asks at a 0.6 V/ns fall (sensed selector and selector window notes). Still open: a middle level cancelled on a fast
       down-jump from band 3, whose well gives the turn-off charge while Mc waits for the HI sense.
       Charging a turning-off gate from the rail until the switch's own flag falls lowered
       VR2 - VMAX2 there from 876 to 557 mV at tt, but it was taken out again, because it made
       the power-up bench read 6.1 mA of off current at ff_cold (rail-phase turn-off note).
   * - 19
     - pg rises in band 3 with OUT at 0 V. OUT passes VR4 at about 2 V/ns, and 0.3 ns of sense
       delay leaves OUT 0.4 to 0.5 V above VMAX4 before Md4 acts.
     - blocker
     - A statically biased output-side device conducts as OUT passes VRn, with no delay. Mc of an
       off switch is released once above[n] is high. The turn-on edge has two slopes, fast until
       the switch carries the load, then about 0.5 V/ns.
     - Step bench, band 0 to band 3 printing OUT - VMAXn and the OUT slew, and the band 3 power-up
       run, rows ``step_forward_bias`` and ``powerup_forward_bias``. Mf is 2400 um, biased from a
       2000 um replica on an rppd with no NMOS diode, so OUT - VMAXn on the band 0 to 3 jump fell
       from about 460 to 256 mV at tt. Its leakage with OUT 0.3 V below the rail is at most
       15.0 uA (selector 4, ff_hot) by a DC run of each selector alone, within the plan's 20 uA
       (selector window and leakage note). Driver 1 ends its fast phase on a switch replica and
       then pulls the gate in proportion to the switch current, so OUT rises at 0.30 to 0.42 V/ns
       at every corner. The passed wells still lag OUT by up to 309 mV at ff_hot on that jump
       (OUT slew note), listed with ``step_forward_bias``.
   * - 20
     - VR3 at 1.94 V and VR4 at 1.751 V at ss_hot. In band 1 OUT is 1.874 V, inside switch 4's
       window, so Mc4 and Md4 carry 13 mA from OUT into VR4 for the whole dwell (20 mA at tt).
       The device-current probe misses it.
     - major
     - Mc is released once above[n] is high and switch n's on flag is low. Rails vary
       independently within 3%.
     - Mixed bench (``benches/mixed.sp``), bands 1 and 2 held with VR3 -3% and VR4 +3% and with
       VR2 -3% and VR3 +3%, printing tie currents and rail-pin currents, row
       ``mixed_reverse_current``. Both holds used to start on rails still charging (VR3 at 1.40 V
       instead of 2.06 V), which gave the 1.93 mA of an earlier landing. They now start from a 2 us
       supply ramp and print the rail voltages. The planted fault
       ``tests/faults/rail_tie_release.patch`` removes the release and gives 18.7 mA at tt.
   * - 21
     - Dropping the bank's schematic blocks from the models configuration leaves the threshold
       rows, the pair margins and the comparator delays with no netlist.
     - major
     - Every row keeps running. The threshold rows simulate the extracted bank, the comparator
       bench keeps the schematic comparator, and the analog configuration carries the three
       threshold rows at three corners.
     - Both ``signoff run`` configurations report every comparator row: the threshold rows on the
       extracted bank in both, the pair margins and delays on the schematic comparator
       (``benches/comparator_cm.sp``).
   * - 22
     - ENV falls from band 3 to 11 mV past the 0.70 V down-trip in one fast edge and returns
       about 40 ns later. The optional crossing comes after the required ones of the same edge,
       so the step accepts one level only, and a correct output reads as one missed step.
     - major
     - An optional crossing within 30 ns of a required step, before or after it, adds its level
       to the levels that step accepts.
     - ``tests/test_record_measure.py``: the fast fall from band 3 that passes the 0.695 V down-trip
       by 11 mV and returns 40 ns later, and its mirror on the way up, each with a correct, a
       further-level and a short output.
   * - 31
     - Slow crossing at ss_hot: with 0.4 mV of hysteresis, settling from the threshold reads
       30.5 ns.
     - minor
     - None kept; five stronger loops cost pair margin, threshold error or stopped runs.
     - Rows ``settling``, ``ramp_settling``, ``comparator_hysteresis_070`` to ``_090``, listed missed.
