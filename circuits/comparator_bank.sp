* Comparator bank

.subckt comparator_bank ENV VREF IBIAS VR1 VR2 VR3 VR4 T1 T2 T3 PG VDD VSS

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

.ends comparator_bank
