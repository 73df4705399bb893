* Level shifter, 1.2 V to VMAX

.subckt level_shifter IN OUT OUTB INB VMAX VDD VSS
* Invert the input in the core domain
XMNI INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPI INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Pull down from the core levels
* 40 um gives about 1 mA at 1.08 V and ss_cold, twice the pull-up
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Latch on VMAX
* Long channel limits the pull-up to about 0.5 mA at 3.3 V, so the pull-down always wins
XMP1 OUTB OUT VMAX VMAX sg13_hv_pmos w=5u l=0.8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMP2 OUT OUTB VMAX VMAX sg13_hv_pmos w=5u l=0.8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends level_shifter
