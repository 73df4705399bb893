* Comparator bank

.subckt comparator_bank ENV VREF IBIAS VR1 VR2 VR3 VR4 T1 T2 T3 PG
+ SEL1 SEL2 SEL3 SEL4 ABOVE2 ABOVE3 ABOVE4 VMAX1 VMAX2 VMAX3 VMAX4
+ SELH1 SELH2 SELH3 SELH4 SELB1 SELB2 SELB3 SELB4 SELC1 SELC2 SELC3 SELC4
+ ABOVEH2 ABOVEH3 ABOVEH4 ABOVEB2 ABOVEB3 ABOVEB4 ABOVEC2 ABOVEC3 ABOVEC4 VDD VSS

* thresholds and bias
Xladder VREF TAP070 TAP080 TAP090 VSS ladder
Xbias IBIAS TAIL1 TAIL2 TAIL3 VSS bias

* envelope comparators
Xcmp1 ENV TAP070 TAIL1 IBIAS T1 VDD VSS comparator
Xcmp2 ENV TAP080 TAIL2 IBIAS T2 VDD VSS comparator
Xcmp3 ENV TAP090 TAIL3 IBIAS T3 VDD VSS comparator

* power good
* The monitor compares against the 0.70 V tap, where its NMOS pair has headroom at 1.08 V.
Xmonitor VR1 VR2 VR3 VR4 TAP070 IBIAS PG VDD VSS rail_monitor

* select shifters into each well domain
XLS1 SEL1 SELH1 SELB1 SELC1 VMAX1 VDD VSS level_shifter
XLS2 SEL2 SELH2 SELB2 SELC2 VMAX2 VDD VSS level_shifter
XLS3 SEL3 SELH3 SELB3 SELC3 VMAX3 VDD VSS level_shifter
XLS4 SEL4 SELH4 SELB4 SELC4 VMAX4 VDD VSS level_shifter

* above shifters
XLSA2 ABOVE2 ABOVEH2 ABOVEB2 ABOVEC2 VMAX2 VDD VSS level_shifter
XLSA3 ABOVE3 ABOVEH3 ABOVEB3 ABOVEC3 VMAX3 VDD VSS level_shifter
XLSA4 ABOVE4 ABOVEH4 ABOVEB4 ABOVEC4 VMAX4 VDD VSS level_shifter

.ends comparator_bank
