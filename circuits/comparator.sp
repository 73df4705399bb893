* Comparator with cross-coupled loads

.subckt comparator INP INN TAIL NBIAS OUT VDD VSS

* input pair
* Each device is drawn as two halves of two fingers, placed ABBA about a common centroid.
XM1 LEFT INP TAIL VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 for 1.4 mV sigma, weak inversion at 10 uA for the highest gm
XM2 RIGHT INN TAIL VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same as XM1

* diode loads
* The load gates sit one shift-device VSG below the drains, so the pair keeps its VDS at 1.05 V in and 1.08 V supply.
XM3 LEFT GATEL VDD VDD sg13_lv_pmos w=8u l=0.35u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ weak inversion for a low VSG, 2.8 um2 trades matching against delay
XM4 RIGHT GATER VDD VDD sg13_lv_pmos w=8u l=0.35u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ same as XM3

* cross-coupled loads
XM5 LEFT GATER VDD VDD sg13_lv_pmos w=11u l=0.35u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u $ 1.375 times the diode; the loads sit near triode, so 0 to 0.4 mV of static hysteresis over the corners
XM6 RIGHT GATEL VDD VDD sg13_lv_pmos w=11u l=0.35u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u $ same as XM5

* level shift
* Each shift device sits in its own n-well tied to its source, and at 1 uA in deep weak inversion its VSG tracks the loads over process and temperature.
XM15 GATEL GATEL LEFT LEFT sg13_lv_pmos w=20u l=0.35u ng=4 as=5.3p ad=3.8p ps=28.12u pd=21.52u $ half the first cut's 40 um, which left the pair in triode at ss_hot with ENV at 1.05 V
XM16 GATER GATER RIGHT RIGHT sg13_lv_pmos w=20u l=0.35u ng=4 as=5.3p ad=3.8p ps=28.12u pd=21.52u $ same as XM15
XC1 LEFT GATEL cap_cmim w=25.8u l=25.8u $ 1 pF, four times the gate load, so the loop gain holds on fast edges
XC2 RIGHT GATER cap_cmim w=25.8u l=25.8u $ same as XC1
XM7 GATEL NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, 1:10 of the bias diode
XM8 GATER NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XM7

* gain stage
XM9 MIRROR GATEL VDD VDD sg13_lv_pmos w=2.5u l=0.35u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ a third of the diode load, to spare current and gate load
XM10 MIRROR MIRROR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, for a low node capacitance
XM11 STAGE GATER VDD VDD sg13_lv_pmos w=2.5u l=0.35u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ same as XM9
XM12 STAGE MIRROR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XM10

* output inverter
XM13 OUT STAGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a few standard-cell inputs
XM14 OUT STAGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for mobility

.ends comparator
