* Threshold ladder

.subckt ladder VREF TAP070 TAP080 TAP090 VSS

* dummy units
XRDT VREF VREF VSS rppd w=2u l=77.15u b=0 $ end dummy, same geometry as a unit
XRDB VSS VSS VSS rppd w=2u l=77.15u b=0 $ end dummy, same geometry as a unit

* ten 10 kohm units
* Units of 2 um by 77 um give 10 kohm at 260 ohm per square with 150 um2 each for matching.
XR1 VREF TAP090 VSS rppd w=2u l=77.15u b=0 $ unit
XR2 TAP090 TAP080 VSS rppd w=2u l=77.15u b=0 $ unit
XR3 TAP080 TAP070 VSS rppd w=2u l=77.15u b=0 $ unit
XR4 TAP070 N060 VSS rppd w=2u l=77.15u b=0 $ unit
XR5 N060 N050 VSS rppd w=2u l=77.15u b=0 $ unit
XR6 N050 N040 VSS rppd w=2u l=77.15u b=0 $ unit
XR7 N040 N030 VSS rppd w=2u l=77.15u b=0 $ unit
XR8 N030 N020 VSS rppd w=2u l=77.15u b=0 $ unit
XR9 N020 N010 VSS rppd w=2u l=77.15u b=0 $ unit
XR10 N010 VSS VSS rppd w=2u l=77.15u b=0 $ unit

* kickback capacitors
XC1 TAP090 VSS cap_cmim w=25.8u l=25.8u $ 1 pF
XC2 TAP080 VSS cap_cmim w=25.8u l=25.8u $ 1 pF
XC3 TAP070 VSS cap_cmim w=25.8u l=25.8u $ 1 pF

.ends ladder
