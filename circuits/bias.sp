* Bias mirror

.subckt bias IBIAS TAIL1 TAIL2 TAIL3 VSS

* reference diode
* L of 1 um for mirror accuracy, W of 20 um for a VDSAT near 0.1 V at the low tail node of the 0.70 V comparator.
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ four 5 um fingers

* comparator tails, 20 uA each
* The rail monitor takes the IBIAS gate line and mirrors it with its own 1:5 tails.
XM1 TAIL1 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 2:1, eight fingers of the diode's 5 um
XM2 TAIL2 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ same as XM1
XM3 TAIL3 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ same as XM1

.ends bias
