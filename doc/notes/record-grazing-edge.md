# Multi-level edge that grazes one more trip

## Symptom

A record of another seed reported one missed step where the output was right. ENV fell from band 3 in one fast edge to 11 mV past the 0.695 V down-trip and came back about 40 ns later. The output went to VR4 and back to VR3, and the step to VR3 was reported missed at every corner.

## Cause

The 0.895 V and 0.795 V crossings formed a cluster with one required step to level 1, timed from its last crossing. The shallow 0.695 V crossing is optional, but it came 1.4 ns after that crossing. Only an optional excursion already open at the step time added its level to the step, so the step accepted level 1 alone.

## Fix

An optional crossing (never a return) within 30 ns of a required step, before or after it, now adds the level that follows it to the levels the step accepts. Settling of such a step reads on past that crossing, up to the next crossing that the step has not taken.

The tests with an overshooting edge in `tests/test_record_measure.py` cover the fall from band 3 and its mirror, a rise from band 0 to 11 mV past the 0.905 V up-trip. Each passes for an output that takes the further level and returns and for one that goes straight to the target, and reports one error for an output that stops one level short. With the old rule, the tests of the accepted levels, of the further-level output and of its settling fail in both directions.

| Run | Result |
|---|---|
| `make test` before the fix, overshoot tests only | 6 of 12 fail |
| `make test` after the fix | 66 passed |
| `make envelope` after the fix | 16 required and 3 optional steps in the 2 us record, as before |
