* Rail switch 3

.subckt switch3 RAIL OUT GATE VMAX
* 0.82 ohm channel at ss_hot with VR3 low, 0.90 ohm budget less 0.06 ohm wiring; 10 um fingers
XM1 OUT GATE RAIL VMAX sg13_hv_pmos w=11600u l=0.40u ng=1160 as=2207p ad=2204p ps=12060u pd=12040u
.ends switch3
