* Gate driver 1

.subckt driver1 IN GATE VMAX RAIL VSS
* Delay the turn-on edge
* Long pull-down (1.8 um) delays turn-on; strong pull-up keeps turn-off fast
XMN1 B IN VSS VSS sg13_hv_nmos w=4u l=1.8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 B IN VMAX VMAX sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Buffer
* About a tenth of the final stage
XMN2 C B VSS VSS sg13_hv_nmos w=70u l=0.45u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
XMP2 C B VMAX VMAX sg13_hv_pmos w=140u l=0.4u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* Drive the switch gate
* Edges under 1 ns into about 33 pF at ss with VR1 low; wide pull-up so switch 1 stops early
XMN3 GATE C VSS VSS sg13_hv_nmos w=450u l=0.45u ng=45 as=87p ad=87p ps=477.4u pd=477.4u
* Place the pull-up in its own n-well on the rail bus, because the turn-off charge
* drawn through the well tie sagged VMAX1 by 0.2 V and left the gate short of the rail.
* OUT never rises above VR1, so the rail is always the higher switch terminal.
XMP3 GATE C RAIL RAIL sg13_hv_pmos w=1600u l=0.4u ng=160 as=307p ad=304p ps=1681u pd=1661u
.ends driver1
