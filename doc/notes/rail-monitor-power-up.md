# Rail monitor during the VDD ramp

## Design

Each rail has an rppd divider whose sense node meets the 0.70 V ladder tap at 90% of nominal. A small comparator (1 uA tail) and a second stage with a 1 uA sink give HIGHn, which is high when the rail is good. Its inverse LOWn shorts a step resistor at the bottom of the divider while the rail is low, and releasing the step lowers the falling trip to 88%. A four-input NOR of LOW1 to LOW4 and two inverters give PG.

## Failure: PG followed VDD

In the first cut the second-stage sink pulled the good-rail node low. IBIAS is forced from the start, so while VDD ramped with every rail at 0 V the sinks won and PG followed VDD up to about 0.49 V at 0.46 V of VDD. The comparator inputs were swapped so that the sink now holds each rail's flag in its not-good state, and the stage must actively pull it up. PG now stays at 0 V from 0.33 V of VDD upward. Below about 0.3 V of VDD every node is set by leakage and PG sits at a fraction of VDD, where no logic downstream can act.

## Result at tt

| Rail | Rising trip (static) | Falling trip (static) | Rising, 10 us ramp | Falling, 10 us ramp |
|---|---|---|---|---|
| VR1 | 2.877 V (89.9%) | 2.817 V (88.0%) | 2.897 V | 2.796 V |
| VR2 | | | 2.172 V | 2.098 V |
| VR3 | | | 1.810 V | 1.749 V |
| VR4 | | | 1.545 V | 1.462 V |

The static figures come from a 3 mV/us ramp on VR1 alone, and the ramp figures lag by the comparator delay. Note that the falling trip of VR3 on a fast ramp (1.749 V) is below VR4 at +3% (1.751 V).
