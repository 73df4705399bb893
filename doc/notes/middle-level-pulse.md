# Middle level on a fast crossing

## Failure

When the one-hot code passes a middle level for 2.5 ns, the middle switch gets a 2.5 ns select pulse. With 0.9 ns of break-before-make delay in its driver, the middle switch's gate fell only to 1.4 V before it was pulled back up, so it never carried the load. OUT fell freely from the outgoing switch's stop until the final switch conducted, 3.5 ns, and the dip was 284 mV at tt.

## Fix

The turn-on delays were shortened so that the single-step dead times sit between 0.4 and 0.7 ns at tt. The middle switch now conducts for about 1.5 ns and carries OUT between the two handovers. The two- and three-level jumps give dips of 89 mV at tt, with handover gaps of 2.5 and 3.6 ns counted over the whole jump. Each turn-on delay runs from its own decoder edge, because it is the propagation delay of that switch's own level shifter and driver.
