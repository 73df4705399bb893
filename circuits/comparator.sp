* Hysteresis comparator

.subckt comparator INP INN TAIL NBIAS OUT VDD VSS

* input pair
* Each device is drawn as two halves of two fingers, placed ABBA about a common centroid.
XM1 LEFT INP TAIL VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 16 um2 for 1.4 mV sigma, moderate inversion at 30 uA
XM2 RIGHT INN TAIL VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same as XM1

* diode loads
* The load gates sit one shift-device VSG below the drains, so the pair keeps its VDS at 1.05 V in and 1.08 V supply.
XM3 LEFT GATEL VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ minimum L, since the load gm over its gate and wiring load sets the regeneration rate
XM4 RIGHT GATER VDD VDD sg13_lv_pmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ same as XM3

* cross-coupled loads
* The loads sit close to triode, so the loop gain crosses one near 1.3 times the diode, and
* the static hysteresis rises steeply with the ratio (about 5 mV per 0.1). Size both together.
XM5 LEFT GATER VDD VDD sg13_lv_pmos w=12.16u l=0.13u ng=4 as=3.222p ad=2.31p ps=20.36u pd=13.68u $ 1.35 times the diode, 1.5 to 3.4 mV of static hysteresis over the corners
XM6 RIGHT GATEL VDD VDD sg13_lv_pmos w=12.16u l=0.13u ng=4 as=3.222p ad=2.31p ps=20.36u pd=13.68u $ same as XM5

* level shift
* Each shift device sits in its own n-well tied to its source, and in deep weak inversion its VSG tracks the loads over process and temperature.
XM15 GATEL GATEL LEFT LEFT sg13_lv_pmos w=45u l=0.13u ng=6 as=10.8p ad=8.55p ps=62.88u pd=47.28u $ wide for a low VSG, so the loads keep enough VSD for positive feedback; its gate capacitance ties GATEL to LEFT on fast edges
XM16 GATER GATER RIGHT RIGHT sg13_lv_pmos w=45u l=0.13u ng=6 as=10.8p ad=8.55p ps=62.88u pd=47.28u $ same as XM15
XM7 GATEL NBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 uA, 3:20 of the bias diode
XM8 GATER NBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as XM7

* gain stage
XM9 MIRROR GATEL VDD VDD sg13_lv_pmos w=2.82u l=0.13u ng=2 as=0.9588p ad=0.5358p ps=7u pd=3.58u $ a third of the diode load, to spare current and gate load
XM10 MIRROR MIRROR VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ for the 60 uA tail, small for a low node capacitance
XM11 STAGE GATER VDD VDD sg13_lv_pmos w=2.82u l=0.13u ng=2 as=0.9588p ad=0.5358p ps=7u pd=3.58u $ same as XM9
XM12 STAGE MIRROR VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as XM10

* output inverter
XM13 OUT STAGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a few standard-cell inputs
XM14 OUT STAGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for mobility

.ends comparator
