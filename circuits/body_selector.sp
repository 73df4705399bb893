* N-well selector

.subckt body_selector VR VRLOW OUT VMAX GATE SEL ABOVE ABOVEB ABOVEC VSS
* Hold the well while the ties are idle
* Ma is 400 um so that it holds the well at its rail against the subthreshold
* current of Me while OUT is low and both logic ties are released.
XMA VMAX OUT VR VMAX sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XMB VMAX VR OUT VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Detect the switch gate at the top of its rise
* High threshold: the strong pull-up lets GATEB fall only once the switch has stopped
XMNE GATEB GATE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE GATEB GATE VMAX VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMNF GATEHI GATEB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPF GATEHI GATEB VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Stretch the fall of ABOVE
* A weak pull-up into a small cmim holds ABOVED high for several ns after a
* down-step, so the incoming switch keeps its well on OUT until OUT reaches the rail.
XMNH ABOVEN ABOVE VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPH ABOVEN ABOVE VMAX VMAX sg13_hv_pmos w=1u l=2.0u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH ABOVEN VSS cap_cmim w=10u l=10u
XMNI ABOVED ABOVEN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPI ABOVED ABOVEN VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Stretch the fall of SEL
* SELD marks a switch that has just been released, which tells a single step out
* of this rail from a jump that passes it.
XMNT SELN SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPT SELN SEL VMAX VMAX sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCT SELN VSS cap_cmim w=10u l=10u
XMNU SELD SELN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPU SELD SELN VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Delay the rise of ABOVE
* ABOVEL1 brings the output tie in for good once a passing jump is over.
XMNV ABOVEN1 ABOVE VSS VSS sg13_hv_nmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV ABOVEN1 ABOVE VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCV ABOVEN1 VSS cap_cmim w=10u l=10u
XMNW ABOVEL1 ABOVEN1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPW ABOVEL1 ABOVEN1 VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Enable the rail tie unless OUT may sit above the rail
* The tie stays on through the gate's rise after release, and waits for ABOVED
* when the switch has just arrived from above.
XMNJ1 RAILON ABOVED NJ VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNJ2 NJ SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNJ3 NJ GATEHI VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPJ1 RAILON ABOVED VMAX VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPJ2 PJ SEL VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPJ3 RAILON GATEHI PJ VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Buffer the rail tie enable
XMNK RAILONB RAILON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPK RAILONB RAILON VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNL RAILOND RAILONB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPL RAILOND RAILONB VMAX VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMNM TIEC RAILOND VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMPM TIEC RAILOND VMAX VMAX sg13_hv_pmos w=250u l=0.4u ng=25 as=49p ad=49p ps=269.8u pd=269.8u

* Tie the well to the rail
* Carries the driver's turn-off current (about 90 mA peak) from the rail
XMC VMAX TIEC VR VMAX sg13_hv_pmos w=3000u l=0.4u ng=300 as=573p ad=570p ps=3135u pd=3114u

* Take the rise of ABOVE from the fast side of its shifter
* The complementary output falls through the shifter's pull-down about 2 ns ahead
* of the current-limited rise of ABOVE at a 1.7 V well. It only feeds the branch
* that a just-released switch uses.
XMNF2 ABOVEF ABOVEB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPF2 ABOVEF ABOVEB VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Hold ABOVEF low from the core domain
* The shifter's complementary output is held only by its weak latch PMOS, and Newton's
* gmin steps pulled it low and turned the output tie on in reset. The core-side
* inverse of ABOVE overrides the 2 um pull-up, which also makes the fall of ABOVEF fast.
XMNF3 ABOVEF ABOVEC VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Enable the output tie
* On while above after a single step out of this rail or once ABOVEL1 has risen,
* and while just arrived from above
XMNQ1 OUTONB ABOVEF NQ1 VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNQ2 NQ1 SELD VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNQ3 NQ1 ABOVEL1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNQ4 OUTONB SEL NQ2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQ5 NQ2 ABOVED VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPQ1 PQ ABOVEF VMAX VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPQ2 PQ1 SELD VMAX VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPQ3 PQ ABOVEL1 PQ1 VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPQ4 OUTONB SEL PQ VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPQ5 OUTONB ABOVED PQ VMAX sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Buffer the output tie enable
XMNR OUTON OUTONB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPR OUTON OUTONB VMAX VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMNS TIEG OUTON VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMPS TIEG OUTON VMAX VMAX sg13_hv_pmos w=250u l=0.4u ng=25 as=49p ad=49p ps=269.8u pd=269.8u

* Follow OUT past the rail on a jump
* Gated from the next rail down, this tie conducts once OUT is about 0.25 V above
* its own rail, while the logic ties are still changing over.
XME VMAX VRLOW OUT VMAX sg13_hv_pmos w=2000u l=0.4u ng=200 as=383p ad=380p ps=2097u pd=2076u

* Tie the well to the output
* Carries the well and the off gate along with a 1 V/ns up-step (about 80 mA)
XMD VMAX TIEG OUT VMAX sg13_hv_pmos w=2000u l=0.4u ng=200 as=383p ad=380p ps=2097u pd=2076u

* Decouple the well locally
XCW VMAX VSS cap_cmim w=30u l=30u
.ends body_selector
