* Gate driver 4

.subckt driver4 IN GATE VMAX VSS
* Delay the turn-on edge
* Short delay only, because the 1.7 V level shifter is already the slowest
XMN1 B IN VSS VSS sg13_hv_nmos w=24u l=0.7u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMP1 B IN VMAX VMAX sg13_hv_pmos w=30u l=0.4u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* Buffer
* About a tenth of the final stage
XMN2 C B VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMP2 C B VMAX VMAX sg13_hv_pmos w=300u l=0.4u ng=30 as=60p ad=57p ps=332u pd=311.4u

* Drive the switch gate
* Edges under 1 ns into about 20 pF at ss with VR4 low
XMN3 GATE C VSS VSS sg13_hv_nmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u
XMP3 GATE C VMAX VMAX sg13_hv_pmos w=1600u l=0.4u ng=160 as=307p ad=304p ps=1681u pd=1661u
.ends driver4
