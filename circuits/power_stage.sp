* Power stage: drivers, well selectors and rail switches

.subckt power_stage SELH1 SELH2 SELH3 SELH4 SELB1 SELB2 SELB3 SELB4 SELC1 SELC2 SELC3 SELC4
+ ABOVEH2 ABOVEH3 ABOVEH4 ABOVEB2 ABOVEB3 ABOVEB4 ABOVEC2 ABOVEC3 ABOVEC4
+ VMAX1 VMAX2 VMAX3 VMAX4 VR1 VR2 VR3 VR4 OUT VSS
* Rail 1
XDRV1 SELH1 SELB1 GDRV1 VMAX1 RAIL1 FLAG2 FLAG3 FLAG4 UP1 VSS driver1
XWG1 GDRV1 GATE1 VSS wire_gate1
XWS1 VR1 RAIL1 OUT OUT1 VSS wire_switch1
XSW1 RAIL1 OUT1 GATE1 VMAX1 switch1
XBS1 RAIL1 OUT1 VMAX1 GATE1 FLAG1 UP1 VSS body_selector1

* Rail 2
XDRV2 SELH2 SELB2 GDRV2 VMAX2 RAIL2 FLAG1 FLAG3 FLAG4 UP2 VSS driver2
XWG2 GDRV2 GATE2 VSS wire_gate2
XWS2 VR2 RAIL2 OUT OUT2 VSS wire_switch2
XSW2 RAIL2 OUT2 GATE2 VMAX2 switch2
XBS2 RAIL2 OUT2 VMAX2 GATE2 ABOVEB2 ABOVEC2 FLAG2 UP2 VSS body_selector2

* Rail 3
XDRV3 SELH3 SELB3 GDRV3 VMAX3 RAIL3 FLAG1 FLAG2 FLAG4 UP3 VSS driver3
XWG3 GDRV3 GATE3 VSS wire_gate3
XWS3 VR3 RAIL3 OUT OUT3 VSS wire_switch3
XSW3 RAIL3 OUT3 GATE3 VMAX3 switch3
XBS3 RAIL3 OUT3 VMAX3 GATE3 ABOVEB3 ABOVEC3 FLAG3 UP3 VSS body_selector3

* Rail 4
XDRV4 SELH4 SELB4 GDRV4 VMAX4 RAIL4 FLAG1 FLAG2 FLAG3 VSS driver4
XWG4 GDRV4 GATE4 VSS wire_gate4
XWS4 VR4 RAIL4 OUT OUT4 VSS wire_switch4
XSW4 RAIL4 OUT4 GATE4 VMAX4 switch4
XBS4 RAIL4 OUT4 VMAX4 GATE4 ABOVEB4 ABOVEC4 FLAG4 UP4 VSS body_selector4
.ends power_stage
