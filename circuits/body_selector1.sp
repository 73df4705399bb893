* N-well selector for the top rail

.subckt body_selector1 VR OUT VMAX GATE FLAG UP VSS
* Hold the well while the ties are idle
* Sized for leakage and well charge only
XMA VMAX OUT VR VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMB VMAX VR OUT VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Tie the well to the rail
* OUT never rises above the top rail, so this tie is always on.
* It is twice what the driver's turn-off current needs, because below its threshold the
* well follows a rising rail through the junction of switch 1. At 3000 um that junction
* reached 304 mV at ss_cold with VR1 near 0.5 V on its 10 us ramp. The well has no local
* cmim for the same reason, since this tie holds it on the rail.
XMC VMAX VSS VR VMAX sg13_hv_pmos w=6000u l=0.4u ng=600 as=1143p ad=1140p ps=6249u pd=6228u

* Divide the rail down by w
XRT VR VT VSS rhigh w=1u l=1.9u b=0
XRB VT VSS VSS rhigh w=1u l=64u b=0

* Bias a replica of the sense device from the divided rail
XMR1 G1 G1 VT VT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1 G1 N1 VSS rhigh w=0.5u l=63u b=0
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Hold G1 to the rail against the gate capacitance of the sense device
XCG1 G1 VR cap_cmim w=20u l=20u

* Sense OUT above the rail minus w
* Equal density with the replica; the sink is four times the replica current.
XMSU XU G1 OUT OUT sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMKU XU N1 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Buffer the sense output in the well domain
XMNUB UPB XU VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPUB UPB XU VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNUP UP UPB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPUP UP UPB VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Flag the switch as on
* The skew drops the flag with the gate about 1 V below the well, so that the release
* through the other drivers lands just after this switch stops.
XMNF1 FLAG GATE VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPF1 FLAG GATE VMAX VMAX sg13_hv_pmos w=80u l=0.4u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
.ends body_selector1
