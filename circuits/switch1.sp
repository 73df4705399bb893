* Rail switch 1

.subckt switch1 RAIL OUT GATE VMAX
* 0.48 ohm channel at ss_hot with VR1 low, 0.56 ohm budget less 0.06 ohm wiring; 10 um fingers
XM1 OUT GATE RAIL VMAX sg13_hv_pmos w=14800u l=0.40u ng=1480 as=2815p ad=2812p ps=15380u pd=15360u
.ends switch1
