* Gate driver 1

.subckt driver1 SELH SELB GATE VMAX RAIL FLAG2 FLAG3 FLAG4 UP VSS
* Wait for every other switch to stop
* The select pulls GO up only while no other on flag is high. The flags sit in their
* own well domains and only drive NMOS gates, so no level shifting is needed.
XMPG GO SELB VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNG GO SELB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNF2 GO FLAG2 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMNF3 GO FLAG3 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMNF4 GO FLAG4 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* Buffer the release
XMNG1 G1 GO VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPG1 G1 GO VMAX VMAX sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMNG2 G2 G1 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMPG2 G2 G1 VMAX VMAX sg13_hv_pmos w=48u l=0.4u ng=5 as=9.79p ad=9.79p ps=59.64u pd=59.64u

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
XMP1 B G2 VMAX VMAX sg13_hv_pmos w=60u l=0.4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
XMP1S B S2 VMAX VMAX sg13_hv_pmos w=60u l=0.4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u

* Buffer
* About a tenth of the final stage
* The pull-up draws from the rail, so a turn-on takes no charge from a well that
* floats above the rail on a down-step.
XMN2 C B VSS VSS sg13_hv_nmos w=240u l=0.45u ng=24 as=44.2p ad=40.8p ps=268.8u pd=248.2u
XMP2 C B RAIL RAIL sg13_hv_pmos w=320u l=0.4u ng=32 as=57.8p ad=54.4p ps=351.6u pd=330.9u

* Drive the switch gate
* Edges under 1 ns into about 33 pF at ss with VR1 low
* The width sets the RC tail of the last 0.3 V, which decides when switch 1 stops.
* Place the pull-up in its own n-well on the rail bus, because the turn-off charge
* drawn through the well tie sagged VMAX1 by 0.2 V and left the gate short of the rail.
XMP3 GATE C RAIL RAIL sg13_hv_pmos w=2800u l=0.4u ng=280 as=479.4p ad=476p ps=2916u pd=2895u

* Pull the gate fast down until the switch carries the load
* The replica cut below ends this phase. KNEE only slows the last part of it, so that
* the gate overshoots little during the delay of the cut.
XMN3 NK CF VSS VSS sg13_hv_nmos w=450u l=0.45u ng=45 as=78.2p ad=78.2p ps=475.6u pd=475.6u
XMK GATE KNEE NK VMAX sg13_hv_pmos w=600u l=0.4u ng=60 as=105p ad=102p ps=641.1u pd=620.4u
XRK1 VMAX KNEE VSS rhigh w=1u l=50u b=0
XRK2 KNEE VSS VSS rhigh w=1u l=9u b=0
* The cap holds KNEE against the gate capacitance of the series PMOS.
XCK KNEE VSS cap_cmim w=70u l=70u

* Sense the switch current on a replica
* DET rises once the replica, at 1/57 of the switch, conducts. The switch then carries
* about the load current at every corner, because both share VMAX and the gate.
XMDS DS B VMAX VMAX sg13_hv_pmos w=60u l=0.4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
XMD DET GATE DS VMAX sg13_hv_pmos w=260u l=0.4u ng=26 as=47.6p ad=44.2p ps=289.5u pd=268.8u
XMDR DET B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDK DET RAIL VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Drive the fast NMOS until DET rises
* DET drives this NOR directly, because every further stage let the gate overshoot
* by about 0.1 V at ff_cold.
XMNC1 CF B VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMNC2 CF DET VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XMPC1 PF B RAIL RAIL sg13_hv_pmos w=100u l=0.4u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
XMPC2 CF DET PF RAIL sg13_hv_pmos w=100u l=0.4u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u

* Slow the rest of the edge
* A second replica pulls the gate down in proportion to the switch current. Against the
* Miller charge this sets the OUT slew from device ratios alone, about 0.3 V/ns, and the
* pull-down grows once the switch leaves saturation near the rail. UP ends its current.
XMMS MS UP DS VMAX sg13_hv_pmos w=60u l=0.4u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
XMMR MD GATE MS VMAX sg13_hv_pmos w=30u l=0.4u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMMD MD MD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMMO GATE MD VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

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
XMNE GATE H3 VSS VSS sg13_hv_nmos w=450u l=0.45u ng=45 as=78.2p ad=78.2p ps=475.6u pd=475.6u
.ends driver1
