# Optional return counted as an open excursion

## Symptom

On the 2 us record the expected-step list gave level 0 as an accepted target of the required up-step at 2082 ns, and level -1 for the down-step at 2307 ns.

## Cause

A shallow excursion (less than 15 mV past its trip) is optional together with its return crossing. Only the opening crossing pointed at its return, so the return itself looked like an optional excursion that never closed. Its delta of -1 was then offered as an alternative to every later required step.

## Fix

The return crossing is marked as a return and never opens an excursion of its own. Accepted levels are also limited to the four real levels (0 to 3). The tangent-peak and reversal tests in `tests/test_record_measure.py` cover both cases.
