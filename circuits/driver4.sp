* Gate driver 4

.subckt driver4 SELH SELB GATE VMAX RAIL FLAG1 FLAG2 FLAG3 VSS
* Wait for every other switch to stop
* The select pulls GO up only while no other on flag is high. The flags sit in their
* own well domains and only drive NMOS gates, so no level shifting is needed.
XMPG GO SELB VMAX VMAX sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNG GO SELB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF1 GO FLAG1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNF2 GO FLAG2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNF3 GO FLAG3 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Buffer the release
XMNG1 G1 GO VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPG1 G1 GO VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNG2 G2 G1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPG2 G2 G1 VMAX VMAX sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* Stop at once on the fast fall of SELH
XMN1 B G2 NB VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMN1S NB SELH VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMP1 B G2 VMAX VMAX sg13_hv_pmos w=30u l=0.4u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMP1S B SELH VMAX VMAX sg13_hv_pmos w=30u l=0.4u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* Buffer
* About a tenth of the final stage
* The pull-up draws from the rail, so a turn-on takes no charge from a well that
* floats above the rail on a down-step.
XMN2 C B VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
XMP2 C B RAIL RAIL sg13_hv_pmos w=300u l=0.4u ng=30 as=54.4p ad=51p ps=330.9u pd=310.2u

* Drive the switch gate
* Edges under 1 ns into about 20 pF at ss with VR4 low
XMP3 GATE C VMAX VMAX sg13_hv_pmos w=1600u l=0.4u ng=160 as=275p ad=272p ps=1675u pd=1654u
XMN3 GATE C VSS VSS sg13_hv_nmos w=600u l=0.45u ng=60 as=105p ad=102p ps=641.1u pd=620.4u
.ends driver4
