* Estimated gate bus of switch 3

.subckt wire_gate3 DRIVE GATE VSS
* Write the kit's Rparasitic out as a plain resistor with its corner factor and tempco,
* because signoff takes no Rparasitic instance.
* Lump the distributed Metal2 gate comb as a third of its end-to-end resistance
RGATE DRIVE GATE r={0.2*res_rpara} tc1=3.53m
XCGATE GATE VSS cparasitic c=0.8p
.ends wire_gate3
