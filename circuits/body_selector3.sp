* N-well selector for rail 3

.subckt body_selector3 VR OUT VMAX GATE ABOVEB ABOVEC FLAG UP VSS
* Hold the well while the ties are idle
XMA VMAX OUT VR VMAX sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* Mb is wide because it alone holds an arriving well at OUT while both ties are vetoed.
XMB VMAX VR OUT VMAX sg13_hv_pmos w=1000u l=0.4u ng=100 as=173p ad=170p ps=1055u pd=1034u

* Bias a replica of the sense devices from the rail
XMR0 GD GD VR VR sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR0 GD N0 VSS rhigh w=0.5u l=85u b=0
XMN0 N0 N0 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tap the sense gate above the replica gate
* G0 sits 14% of the replica's source-gate voltage above GD. That share of a threshold
* falls with temperature while the density offset of the sense device rises with it, so
* the HI trip stays between 0.13 and 0.16 V at every corner instead of 0.095 to 0.2 V.
XRGA VR G0 VSS rhigh w=0.5u l=258u b=0
XRGB G0 GD VSS rhigh w=0.5u l=42u b=0
* Hold G0 to the rail, because the gate capacitance of the sense device would otherwise
* carry it up with a fast rise of OUT.
XCG0 G0 VR cap_cmim w=45u l=45u

* Sense OUT above the rail plus w
* The sense device runs at about twice the replica density at its trip.
* The sink is four times the replica current and XH drives one small
* inverter, so that XH falls with OUT in a few nanoseconds instead of fifteen. The sink
* current flows only while OUT is above the trip.
XMSH XH G0 OUT OUT sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMKH XH N0 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Buffer the HI sense
* The first inverter draws from the rail, so its threshold sits near the rail and XH need
* not fall far before it acts.
XMNHB XHB XH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPHB XHB XH VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNHD XHD XHB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPHD XHD XHB VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Divide the rail down by w
XRT VR VT VSS rhigh w=1u l=3u b=0
XRB VT VSS VSS rhigh w=1u l=62u b=0

* Bias a second replica from the divided rail
XMR1 G1 G1 VT VT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1 G1 N1 VSS rhigh w=0.5u l=22u b=0
XMN1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCG1 G1 VR cap_cmim w=20u l=20u

* Sense OUT above the rail minus w
* Equal density with the second replica; the sink is four times the replica current.
* The replica runs at about 2 uA/um, so that the sense node slews fast on a rising OUT.
XMSU XU G1 OUT OUT sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMKU XU N1 VSS VSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Buffer the UP sense
* XU drives only this small inverter, whose pull-up draws from the rail as in the HI buffer.
XMNUB UPB XU VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPUB UPB XU VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNUP UP UPB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPUP UP UPB VMAX VMAX sg13_hv_pmos w=12u l=0.4u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Bias a replica for Mf
* The rppd sets the replica current with no NMOS diode in the path. With rhigh's 25% spread,
* its tempco and a second threshold in the headroom, Mf leaked twice as much at ff_hot as at tt.
* The replica is nearly as wide as Mf and draws about 2.7 times its old current, so that R2
* is no larger than the old rhigh and G2 settles back as fast after a rise of OUT couples it up.
XMR2 G2 G2 VR VR sg13_hv_pmos w=2000u l=0.4u ng=200 as=383p ad=380p ps=2097u pd=2076u
XR2 G2 VSS VSS rppd w=0.5u l=389u b=0
* Hold G2 against the gate capacitance of Mf on a fast rise of OUT
XCG2 G2 VR cap_cmim w=110u l=110u $ about 18 pF

* Follow OUT past the rail without a sense delay
* The gate sits one replica threshold below the rail, so this device conducts as soon as
* OUT passes the rail and leaks about 9 uA from the well at tt while OUT is below it.
XMF VMAX G2 OUT VMAX sg13_hv_pmos w=2400u l=0.4u ng=240 as=460p ad=456p ps=2516u pd=2491u

* Flag the switch as on
* The skew drops the flag with the gate about 1 V below the well, so that the release
* through the other drivers lands just after this switch stops. The flag drives the
* other drivers directly to save two stages.
XMNF1 FLAG GATE VSS VSS sg13_hv_nmos w=18u l=0.45u ng=2 as=3.06p ad=3.06p ps=19.36u pd=19.36u
XMPF1 FLAG GATE VMAX VMAX sg13_hv_pmos w=24u l=0.4u ng=3 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNF2 FLAGB FLAG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPF2 FLAGB FLAG VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Take ABOVE from the fast side of its shifter
* The complementary output falls through the shifter's pull-down well before the
* current-limited rise of ABOVEH. The core-side inverse overrides the weak pull-up, so
* ABOVEF also falls at once when ABOVE does, and stays low in reset.
XMNA ABOVEF ABOVEB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPA ABOVEF ABOVEB VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC ABOVEF ABOVEC VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Enable the rail tie
* On while OUT is below the rail plus w, and either the switch is on or no higher rail
* is selected.
XMNJ1 RAILON XHD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNJ2 RAILON FLAGB NJ VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNJ3 NJ ABOVEF VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPJ1 PJ XHD VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPJ2 RAILON FLAGB PJ VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPJ3 RAILON ABOVEF PJ VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Buffer the rail tie enable
XMNK RAILONB RAILON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPK RAILONB RAILON VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNL RAILOND RAILONB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPL RAILOND RAILONB VMAX VMAX sg13_hv_pmos w=80u l=0.4u ng=8 as=17p ad=14p ps=93.6u pd=83.2u
XMNM TIEC RAILOND VSS VSS sg13_hv_nmos w=300u l=0.45u ng=30 as=54p ad=51p ps=331u pd=310u
XMPM TIEC RAILOND VMAX VMAX sg13_hv_pmos w=500u l=0.4u ng=50 as=88p ad=85p ps=538u pd=518u

* Tie the well to the rail
* Carries the driver's turn-off current (about 90 mA peak) from the rail
XMC VMAX TIEC VR VMAX sg13_hv_pmos w=3000u l=0.4u ng=300 as=573p ad=570p ps=3135u pd=3114u

* Enable the output tie
* On while a higher rail is selected and OUT is above the rail minus w
XMNQ1 OUTONB ABOVEF NQ VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNQ2 NQ UP VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPQ1 OUTONB ABOVEF VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPQ2 OUTONB UP VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Buffer the output tie enable
* The last stage turns Md on within about 0.3 ns.
XMNR OUTON OUTONB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMPR OUTON OUTONB VMAX VMAX sg13_hv_pmos w=80u l=0.4u ng=8 as=17p ad=14p ps=93.6u pd=83.2u
XMNS TIEG OUTON VSS VSS sg13_hv_nmos w=300u l=0.45u ng=30 as=54p ad=51p ps=331u pd=310u
XMPS TIEG OUTON VMAX VMAX sg13_hv_pmos w=500u l=0.4u ng=50 as=88p ad=85p ps=538u pd=518u

* Tie the well to the output
* Carries the well and the off gate along with a 0.5 V/ns rise of OUT
XMD VMAX TIEG OUT VMAX sg13_hv_pmos w=2000u l=0.4u ng=200 as=383p ad=380p ps=2097u pd=2076u

* Decouple the well locally
XCW VMAX VSS cap_cmim w=30u l=30u
.ends body_selector3
