# Decoder netlist with joined ports

## Symptom

The first synthesis run stopped in `check -assert` with "Wire decoder.\sel [3] is used but has no driver" for every output bit, after `insbuf` had placed the output buffers.

## Cause

Two faults met here. Yosys knew the kit cells only as the black boxes that `abc` leaves behind, so `check` could not tell which pin of an inserted `sg13g2_buf_1` drives its net. Separately, `sel[1]` and `above[2]` are the same function (all three comparators high and enabled), and `abc` leaves them as one net with an `assign` between two output ports. A SPICE subcircuit cannot join two of its ports without a device between them.

## Fix

The synthesis script reads the Liberty file with `read_liberty -lib` before the design, so every cell pin has a direction. It runs `opt_clean -purge` before `insbuf`, so only the port-to-port alias gets a buffer, and `SEL1` is driven by its own `sg13g2_buf_1` from `ABOVE2`. The SPICE writer refuses any remaining port-to-port assign or constant with a message that names the missing step (`insbuf` or `hilomap`).
