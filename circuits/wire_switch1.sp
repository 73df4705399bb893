* Estimated buses of switch 1

.subckt wire_switch1 RAIL_PIN RAIL OUT_PIN OUT VSS
* Write the kit's Rparasitic out as a plain resistor with its corner factor and tempco,
* because signoff takes no Rparasitic instance.
* Estimate each bus as TopMetal2 over a stacked finger strap, fed along one side of the array
RRAIL RAIL_PIN RAIL r={0.03*res_rpara} tc1=3.53m
ROUT OUT_PIN OUT r={0.03*res_rpara} tc1=3.53m
XCOUT OUT VSS cparasitic c=1.2p
.ends wire_switch1
