* Rail switch 2

.subckt switch2 RAIL OUT GATE VMAX
* 0.67 ohm channel at ss_hot with VR2 low, 0.75 ohm budget less 0.06 ohm wiring; 10 um fingers
XM1 OUT GATE RAIL VMAX sg13_hv_pmos w=12400u l=0.40u ng=1240 as=2359p ad=2356p ps=12890u pd=12870u
.ends switch2
