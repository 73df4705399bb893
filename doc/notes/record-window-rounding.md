# Window end lost to rounding

## Symptom

The efficiency integral failed with "integral span 5e-07..2.5e-06 s lies outside the data" on a record whose last time point was meant to be exactly 2500 ns.

## Cause

The last time point of a record is written in seconds and comes back a few parts in 10^16 below 2.5e-6, so a strict bounds check rejected a window that ends on the last point.

## Fix

The integral accepts 1 ps of rounding at either end of the data and clips the span to it. A window that really extends past the data still fails.
