# Power-on stop after comparator changes

## Failure

With the comparator bank of attempt 3 of the comparator hysteresis note, `signoff run signoff/ortdss.toml` gave no value in three benches:

- drop and ramp at ff_cold: the power-on operating point (`optran 0 0 0 5n 3u 1u`, benches/supplies.inc) stopped with 'timestep too small', trouble with node rail1, and every node but the sources read NaN;
- powerup at tt and ss_cold: the transient stopped with 'timestep too small', trouble with node rail1, at 0.95 us and at 216 us, each while VDD ramped.

In the drop deck at ff_cold the stop comes while RST_N is half released (RST_S at 0.87 V of 1.32 V). Just before the power-up stop at 0.95 us, comparators 2 and 3 were regenerating as VDD neared its end value, after time steps of 20 to 30 ns.

## What was run

These private runs reuse the run folders of that signoff run, with another extracted bank put in place of the comparator_bank subcircuit:

- The drop deck at ff_cold passes with the 60 uA bank (40.9 mV) and with the schematic bank of attempt 3, and stops with its extracted bank.
- Banks of neighbouring sizings pass or stop with no order in the sizing: a cross ratio of 1.43 passes that deck, 1.45 stops it, 1.45 with 2.4 uA in the shift devices passes it and stops the power-up deck at ss_cold, and 1.46 and 1.47 stop it. Attempt 4 of the hysteresis note (the 60 uA loop with 12 um loads) stops the power-on of the ramp and drop benches at ss_cold.
- On the failing drop deck and on the first 2 us of the failing power-up deck, the options itl4=30, itl4=100, gmin=1e-11, rshunt=1e12 and pivtol=1e-20 each left the stop in place.
- The 60 uA bank itself stopped the drop bench the same way at the crossing ff_cold_wcs (`make crossings` on commit 6d36dac).
- The linear solver: the failing drop deck at ff_cold with attempt 3's bank, solved by Sparse 1.3 in place of KLU, passes and reads 40.9 mV at worst (63 CPU-seconds); KLU with its pivot tolerance at 0.01 or 0.1 stops as before. The first 3 us of the failing power-up deck at tt stop at the same instant (0.9526 us, 'timestep too small' at rail1) with Sparse 1.3 as with KLU.
- The 20 uA comparator, back in place, passes every deck of `signoff run signoff/ortdss.toml`, and the drop bench at the crossing ff_cold_wcs (40.9 mV), but the power-on of the drop bench stops the same way at the crossing ss_cold_high_rails (`make crossings` with the comparator of commit 8a31c77), where the 60 uA comparator read 56.3 mV. So the stop is not the mark of a stronger loop alone.

## Cause

Not found. The power-up deck stops at the same instant with either linear solver, so the solver is not the cause there, although Sparse 1.3 passes the drop deck that KLU stops. Smaller steps move the stop rather than remove it:

- the drop deck at ff_cold with attempt 3's bank passes with power-on steps of 2 ns or 1 ns (`optran 0 0 0 2n 3u 1u`) and reads 40.9 mV, the figure of the 60 uA bank, and the power-on of the ramp and drop decks at ss_cold with attempt 4's bank passes with 1 ns steps;
- but with 2 ns power-on steps in every whole-circuit deck, attempt 4's bank stops the power-on of the record and ramp benches at ff_cold, which it passed with 5 ns steps, and a bank with a cross ratio of 1.45 and 2.35 uA in its shift devices passes the record at ff_cold, which stopped with 5 ns steps, and stops the ramp at ff_cold;
- the first 2 us of the power-up deck at tt with attempt 3's bank pass with a largest step of 20 ns (`tran 10n 2u 0 20n`) and stop with 100 ns.

Just before the stops that were probed, a comparator latch flips as its supply comes up or as RST_N is released. Which device first gives NaN was not found: ngspice prints no node voltages when a transient stops this way. Whether a bank passes depends on where its flips fall against the solver's steps, which is why the stop moves among benches and corners with small changes of the bank, the step or the solver.

## Fix

None yet. A step size or a solver alone does not fix it. The comparator with the stronger loop waits for it, and the 20 uA comparator, which runs through every sign-off deck, is in place (comparator hysteresis note).
