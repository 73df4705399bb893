* Gate driver 3

.subckt driver3 IN GATE VMAX VSS
* Delay the turn-on edge
* Pull-down of 0.6 um delays turn-on; strong pull-up keeps turn-off fast
XMN1 B IN VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 B IN VMAX VMAX sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Buffer
* About a tenth of the final stage
XMN2 C B VSS VSS sg13_hv_nmos w=50u l=0.45u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XMP2 C B VMAX VMAX sg13_hv_pmos w=140u l=0.4u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u

* Drive the switch gate
* Edges under 1 ns into about 22 pF at ss with VR3 low
XMN3 GATE C VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMP3 GATE C VMAX VMAX sg13_hv_pmos w=1100u l=0.4u ng=110 as=212p ad=209p ps=1162u pd=1142u
.ends driver3
