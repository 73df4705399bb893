* ortdss top level

.subckt ortdss VDD VSS VR1 VR2 VR3 VR4 OUT ENV VREF IBIAS RST_N

* comparators, ladder, bias, rail monitor, level shifters
Xbank ENV VREF IBIAS VR1 VR2 VR3 VR4 T1 T2 T3 PG
+ SEL1 SEL2 SEL3 SEL4 ABOVE2 ABOVE3 ABOVE4 VMAX1 VMAX2 VMAX3 VMAX4
+ SELH1 SELH2 SELH3 SELH4 SELB1 SELB2 SELB3 SELB4 SELC1 SELC2 SELC3 SELC4
+ ABOVEH2 ABOVEH3 ABOVEH4 ABOVEB2 ABOVEB3 ABOVEB4 ABOVEC2 ABOVEC3 ABOVEC4 VDD VSS comparator_bank

* thermometer to one-hot
Xdecoder T1 T2 T3 RST_N PG SEL1 SEL2 SEL3 SEL4 ABOVE2 ABOVE3 ABOVE4 VDD VSS decoder

* drivers, body selectors, switches
Xpower SELH1 SELH2 SELH3 SELH4 SELB1 SELB2 SELB3 SELB4 SELC1 SELC2 SELC3 SELC4
+ ABOVEH2 ABOVEH3 ABOVEH4 ABOVEB2 ABOVEB3 ABOVEB4 ABOVEC2 ABOVEC3 ABOVEC4
+ VMAX1 VMAX2 VMAX3 VMAX4 VR1 VR2 VR3 VR4 OUT VSS power_stage

.ends ortdss
