* N-well selector for the top rail

.subckt body_selector1 VR OUT VMAX VSS
* Hold the well while the ties are idle
* Sized for leakage and well charge only
XMA VMAX OUT VR VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMB VMAX VR OUT VMAX sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Tie the well to the rail
* OUT never rises above the top rail, so this tie is always on.
* Carries the driver's turn-off current (about 90 mA peak) from the rail
XMC VMAX VSS VR VMAX sg13_hv_pmos w=3000u l=0.4u ng=300 as=573p ad=570p ps=3135u pd=3114u

* Decouple the well locally
XCW VMAX VSS cap_cmim w=30u l=30u
.ends body_selector1
