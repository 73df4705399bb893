* ortdss top level

.subckt ortdss VDD VSS VR1 VR2 VR3 VR4 OUT ENV VREF IBIAS RST_N

* comparators, ladder, bias, rail monitor
Xbank ENV VREF IBIAS VR1 VR2 VR3 VR4 T1 T2 T3 PG VDD VSS comparator_bank

* thermometer to one-hot
Xdecoder T1 T2 T3 RST_N PG SEL1 SEL2 SEL3 SEL4 ABOVE2 ABOVE3 ABOVE4 VDD VSS decoder

* level shifters, drivers, body selectors, switches
Xpower SEL1 SEL2 SEL3 SEL4 ABOVE2 ABOVE3 ABOVE4 VR1 VR2 VR3 VR4 OUT VDD VSS power_stage

.ends ortdss
