* Rail switch 4

.subckt switch4 RAIL OUT GATE VMAX
* 0.98 ohm channel at ss_hot with VR4 low, 1.06 ohm budget less 0.06 ohm wiring; 10 um fingers
XM1 OUT GATE RAIL VMAX sg13_hv_pmos w=11400u l=0.40u ng=1140 as=2169p ad=2166p ps=11850u pd=11830u
.ends switch4
