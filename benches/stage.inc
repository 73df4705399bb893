* ortdss power-stage bench fixture

.include $ROOT/circuits/power_stage.sp

* Keep diagonal pivots at -40 C on the leakage-held nodes (VMAX2 to VMAX4, shifter, driver and selector logic)
.options pivtol=1e-20

* Rails behind the converter output impedance
VSRC1 VR1_SRC 0 {vrail1}
RSRC1 VR1_SRC VR1 20m
CR1 VR1 VR1_ESR 10u
RESR1 VR1_ESR 0 10m
VSRC2 VR2_SRC 0 {vrail2}
RSRC2 VR2_SRC VR2 20m
CR2 VR2 VR2_ESR 10u
RESR2 VR2_ESR 0 10m
VSRC3 VR3_SRC 0 {vrail3}
RSRC3 VR3_SRC VR3 20m
CR3 VR3 VR3_ESR 10u
RESR3 VR3_ESR 0 10m
VSRC4 VR4_SRC 0 {vrail4}
RSRC4 VR4_SRC VR4 20m
CR4 VR4 VR4_ESR 10u
RESR4 VR4_ESR 0 10m

* Rail-pin ammeters
VAM1 VR1 VR1P 0
VAM2 VR2 VR2P 0
VAM3 VR3 VR3P 0
VAM4 VR4 VR4P 0

* Control supply
VDD VDD 0 {vdd}

* PA drain load
RLOAD OUT 0 25
CLOAD OUT 0 500p

* Give the deck's codes standard-cell edges
* The deck drives SEL1_SRC to SEL4_SRC and ABOVE2_SRC to ABOVE4_SRC.
XBSEL1 SEL1 SEL1_SRC VDD 0 sg13g2_buf_2
XBSEL2 SEL2 SEL2_SRC VDD 0 sg13g2_buf_2
XBSEL3 SEL3 SEL3_SRC VDD 0 sg13g2_buf_2
XBSEL4 SEL4 SEL4_SRC VDD 0 sg13g2_buf_2
XBABOVE2 ABOVE2 ABOVE2_SRC VDD 0 sg13g2_buf_2
XBABOVE3 ABOVE3 ABOVE3_SRC VDD 0 sg13g2_buf_2
XBABOVE4 ABOVE4 ABOVE4_SRC VDD 0 sg13g2_buf_2

* Shift the codes into the well domains
XLS1 SEL1 SELH1 SELB1 SELC1 VMAX1 VDD 0 level_shifter
XLS2 SEL2 SELH2 SELB2 SELC2 VMAX2 VDD 0 level_shifter
XLS3 SEL3 SELH3 SELB3 SELC3 VMAX3 VDD 0 level_shifter
XLS4 SEL4 SELH4 SELB4 SELC4 VMAX4 VDD 0 level_shifter
XLSA2 ABOVE2 ABOVEH2 ABOVEB2 ABOVEC2 VMAX2 VDD 0 level_shifter
XLSA3 ABOVE3 ABOVEH3 ABOVEB3 ABOVEC3 VMAX3 VDD 0 level_shifter
XLSA4 ABOVE4 ABOVEH4 ABOVEB4 ABOVEC4 VMAX4 VDD 0 level_shifter

XPOWER SELH1 SELH2 SELH3 SELH4 SELB1 SELB2 SELB3 SELB4 SELC1 SELC2 SELC3 SELC4
+ ABOVEH2 ABOVEH3 ABOVEH4 ABOVEB2 ABOVEB3 ABOVEB4 ABOVEC2 ABOVEC3 ABOVEC4
+ VMAX1 VMAX2 VMAX3 VMAX4 VR1P VR2P VR3P VR4P OUT 0 power_stage

* Save the start state
* The decks print it at t=0 of each transient through stage_start.inc, for the start check.
.save v(vdd) v(sel1) v(sel2) v(sel3) v(sel4) v(above2) v(above3) v(above4)
.save v(vmax1) v(vmax2) v(vmax3) v(vmax4)
.save v(selh1) v(selh2) v(selh3) v(selh4) v(selb1) v(selb2) v(selb3) v(selb4)
.save v(aboveh2) v(aboveh3) v(aboveh4) v(aboveb2) v(aboveb3) v(aboveb4)
