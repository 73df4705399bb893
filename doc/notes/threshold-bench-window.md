# Threshold bench ramp window

The threshold bench crosses each threshold at 0.25 mV/ns and moves between thresholds in 5 ns slews. With a window of plus or minus 15 mV, one mismatch sample at tt had a 0.80 V comparator whose up-trip lay beyond the window. It tripped during the fast slew, and the bench read 27.6 mV of error and 54 mV of hysteresis instead of about 8 mV and 15 mV. The windows were widened to plus or minus 25 mV, which covers more than 3 sigma of offset plus half the hysteresis. Note that a trip read during a slew is always wrong, so a sample whose error exceeds about 20 mV should be checked against its waveform.
