* Gate driver 3

.subckt driver3 SELH SELB GATE VMAX RAIL FLAG1 FLAG2 FLAG4 UP VSS
* Wait for every other switch to stop
* The select pulls GO up only while no other on flag is high. The flags sit in their
* own well domains and only drive NMOS gates, so no level shifting is needed.
* GO, G1, G2, B and C sit in their own n-well on the rail, so their delay follows the
* rail. On a well lifted to OUT by a down-step they would release twice as fast.
XMPG GO SELB RAIL RAIL sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNG GO SELB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF1 GO FLAG1 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMNF2 GO FLAG2 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMNF4 GO FLAG4 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* Buffer the release
XMNG1 G1 GO VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMPG1 G1 GO RAIL RAIL sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMNG2 G2 G1 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMPG2 G2 G1 RAIL RAIL sg13_hv_pmos w=64u l=0.4u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u

* Buffer the select
* SELH carries only this small inverter, so the shifter's current-limited pull-up
* raises it within about half a nanosecond and the turn-on waits for the interlock alone.
XMNS1 S1 SELH VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPS1 S1 SELH VMAX VMAX sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNS2 S2 S1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMPS2 S2 S1 VMAX VMAX sg13_hv_pmos w=32u l=0.4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u

* Stop at once on the fast fall of the select
XMN1 B G2 NB VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
XMN1S NB S2 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
XMP1 B G2 RAIL RAIL sg13_hv_pmos w=60u l=0.4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
XMP1S B S2 RAIL RAIL sg13_hv_pmos w=60u l=0.4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u

* Buffer
* About a tenth of the final stage
* The pull-up draws from the rail, so a turn-on takes no charge from a well that
* floats above the rail on a down-step.
XMN2 C B VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u
XMP2 C B RAIL RAIL sg13_hv_pmos w=480u l=0.4u ng=48 as=85p ad=81.6p ps=517u pd=496.3u

* Drive the switch gate
* Edges under 1 ns into about 22 pF at ss with VR3 low
XMP3 GATE C VMAX VMAX sg13_hv_pmos w=1600u l=0.4u ng=160 as=275p ad=272p ps=1675u pd=1654u

* Pull the gate fast down to the knee
* The series PMOS stops conducting once the gate is a threshold above KNEE, where
* the switch already carries the load current.
* It sits in its own n-well on the gate, because with the body effect of the shared
* well the fast phase ended before the switch carried the load at ss_cold.
XMN3 NK C VSS VSS sg13_hv_nmos w=800u l=0.45u ng=80 as=139.4p ad=136p ps=847.9u pd=827.2u
XMK GATE VSS NK GATE sg13_hv_pmos w=1000u l=0.4u ng=100 as=173.4p ad=170p ps=1055u pd=1034u

* Slow the rest of the edge
* A small pull-down against the Miller charge keeps OUT rising at about 0.5 V/ns.
XMNS GATE C VSS VSS sg13_hv_nmos w=36u l=0.45u ng=4 as=9.18p ad=6.12p ps=56.04u pd=37.36u

* Pull the gate fully down once OUT is near the rail
* Taken from C, so that it never fights the pull-up from the well.
XMNE1 E C NE VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNE2 NE UP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPE1 E C VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPE2 E UP VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNH1 H1 E VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPH1 H1 E VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNH2 H2 H1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMPH2 H2 H1 VMAX VMAX sg13_hv_pmos w=32u l=0.4u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
* B releases the last stage at once on a turn-off.
XMNH3 H3 H2 VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
XMNH4 H3 B VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
XMPH3 PH B RAIL RAIL sg13_hv_pmos w=160u l=0.4u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u
XMPH4 H3 H2 PH RAIL sg13_hv_pmos w=160u l=0.4u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u
XMNE GATE H3 VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50 as=88.4p ad=85p ps=537.7u pd=517u
.ends driver3
