# Comparator delay

## Design

The comparator must reach a full logic edge within 10 ns of the designed trip-level crossing (threshold plus or minus 5 mV) on a 0.5 mV/ns ramp at ss_cold. This budget is the comparator_delay rows of the comparator_cm bench. The present comparator is the 20 uA sizing of the falling-edge section below, and its delays at every corner are in the comparator headroom note. The whole-circuit settling is timed from the threshold itself; the comparator hysteresis note gives its hysteresis, and the sizings tried since and taken out.

## Failure: slow regeneration

The first sizing (10 uA tail, loads of 15 um by 0.5 um, cross-coupled devices 1.1 to 1.4 times the diodes) took 14 to 25 ns from the static trip to the output edge at ss_cold. Near the fold of the hysteresis loop the growth rate is small, and it scales with gm over the node capacitance. The large load gates and a 0.5 pF bypass capacitor that divided the loop gain below one at high frequency both slowed it. Shorter loads, a 1 pF bypass, a 20 uA tail and a smaller gain-stage copy brought the delay to 3.1 ns rising and 7.6 ns falling at ss_cold (comparator_cm bench, with the ladder tap on the reference input).

A larger cross-coupled ratio does not help, because the trip then moves out beyond the designed level and the delay from that level grows with it. The comparator hysteresis note shows the same from the threshold.

## Falling edge

With the 20 uA tail and 0.35 um loads of that time, the falling edge was slower than the rising edge, because the output stage waited for its NMOS mirror to turn off. With the 40 um shift devices of the first cut the comparator_cm bench read 10.0 ns at tt and 12.6 ns at ff_hot for the falling edge. The 20 um shift devices that restored the pair's headroom at ss_hot (see the comparator headroom note) also cut it to 7.5 ns at tt, 5.6 ns at ss_cold and 9.8 ns at ff_hot on the schematic comparator. The budget of 10 ns is set at ss_cold alone.
