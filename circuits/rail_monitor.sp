* Rail monitor

.subckt rail_monitor VR1 VR2 VR3 VR4 REF NBIAS PG VDD VSS

* Each rail is divided so that its sense node meets REF (0.70 V) at 90% of nominal.
* While the rail is low, LOWn shorts the step resistor, and releasing it lowers the falling trip to 88%.
* LOWn drives the step switch directly, so the step is released within the comparator's own delay.
* Keep switching nets off the tracks beside SENSEn. About 10 fF to a falling gate net pulled SENSE4 back
* across its trip before the step was released, and PG chattered.

* VR1 divider
XRT1 VR1 SENSE1 VSS rppd w=0.5u l=48.64u b=23 $ with XRB and XRH, 4 uA at nominal
XCF1 VR1 SENSE1 cap_cmim w=5.7u l=5.7u $ 49 fF, compensates the divider so that SENSE1 follows a ramp without lag
XRB1 SENSE1 HYST1 VSS rppd w=0.5u l=46.81u b=7 $ 90% of nominal at 0.70 V
XRH1 HYST1 VSS VSS rppd w=0.5u l=11.21u b=0 $ 2% hysteresis step
XMS1 HYST1 LOW1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 300 ohm, small against the step

* VR1 comparator
XMT1 TAILM1 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, 1:5 of the bias diode, for a falling delay inside the +3% margin
XMA1 DIODE1 REF TAILM1 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um2 for a 2 mV sigma, 0.3% of the trip
XMB1 AMP1 SENSE1 TAILM1 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as XMA1
XMC1 DIODE1 DIODE1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong inversion, so the mirror adds little offset
XMD1 AMP1 DIODE1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as XMC1
XME1 HIGH1 AMP1 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second stage, at the current density of XMC1 at the trip, and small to keep AMP1 light
XMF1 HIGH1 NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA, holds HIGHn low whenever the stage is idle
XMG1 LOW1 HIGH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMH1 LOW1 HIGH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS

* VR2 divider, sized as VR1
XRT2 VR2 SENSE2 VSS rppd w=0.5u l=48.70u b=15
XCF2 VR2 SENSE2 cap_cmim w=6.5u l=6.5u $ 64 fF, compensates the divider as XCF1
XRB2 SENSE2 HYST2 VSS rppd w=0.5u l=46.64u b=7
XRH2 HYST2 VSS VSS rppd w=0.5u l=12.59u b=0
XMS2 HYST2 LOW2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VR2 comparator, sized as VR1
XMT2 TAILM2 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA2 DIODE2 REF TAILM2 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 AMP2 SENSE2 TAILM2 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 DIODE2 DIODE2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 AMP2 DIODE2 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME2 HIGH2 AMP2 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF2 HIGH2 NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2 LOW2 HIGH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH2 LOW2 HIGH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VR3 divider, sized as VR1 except the top resistor and its capacitor
XRT3 VR3 SENSE3 VSS rppd w=0.5u l=48.79u b=11 $ 0.04 um a segment longer, puts the trips back after the wider tail of XMT3
XCF3 VR3 SENSE3 cap_cmim w=8.5u l=8.5u $ 108 fF, compensates the extracted SENSE3 at ff, where the VR3 falling trip is tightest
XRB3 SENSE3 HYST3 VSS rppd w=0.5u l=46.46u b=7
XRH3 HYST3 VSS VSS rppd w=0.5u l=13.95u b=0
XMS3 HYST3 LOW3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VR3 comparator, sized as VR1 except the tail and the sink
* Its falling trip has the least room of the four, 0.45% above VR4 at +3%, so it gets 1.5 times the current.
XMT3 TAILM3 NBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA, for a shorter falling delay
XMA3 DIODE3 REF TAILM3 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 AMP3 SENSE3 TAILM3 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 DIODE3 DIODE3 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 AMP3 DIODE3 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME3 HIGH3 AMP3 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF3 HIGH3 NBIAS VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 uA, matches XME3 at the balance of the wider tail
XMG3 LOW3 HIGH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH3 LOW3 HIGH3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VR4 divider, sized as VR1
XRT4 VR4 SENSE4 VSS rppd w=0.5u l=48.84u b=8
XCF4 VR4 SENSE4 cap_cmim w=8.1u l=8.1u $ 99 fF, compensates the divider as XCF1
XRB4 SENSE4 HYST4 VSS rppd w=0.5u l=46.24u b=7
XRH4 HYST4 VSS VSS rppd w=0.5u l=15.75u b=0
XMS4 HYST4 LOW4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VR4 comparator, sized as VR1
XMT4 TAILM4 NBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA4 DIODE4 REF TAILM4 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 AMP4 SENSE4 TAILM4 VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC4 DIODE4 DIODE4 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 AMP4 DIODE4 VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XME4 HIGH4 AMP4 VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMF4 HIGH4 NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG4 LOW4 HIGH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH4 LOW4 HIGH4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* four-input NOR
XMN1 PGRAW LOW1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parallel pull-downs
XMN2 PGRAW LOW2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 PGRAW LOW3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 PGRAW LOW4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 STACK1 LOW1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four in series, so twice the inverter width
XMP2 STACK2 LOW2 STACK1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 STACK3 LOW3 STACK2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 PGRAW LOW4 STACK3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffer
XMO1 NOTPG PGRAW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XMO2 NOTPG PGRAW VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMO3 PG NOTPG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a few standard-cell inputs
XMO4 PG NOTPG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

.ends rail_monitor
