ortdss power-up bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc

* Three runs back to back, 110 us apart. Run 1 ramps the rails up in ascending order (VR4
* first) and down in descending order, run 2 the reverse, run 3 repeats run 1 with ENV in
* band 3 and asserts RST_N for 4 us with every rail up. Each rail ramps over 10 us. VDD and
* VREF come up first and go down last.
.param vu={vrail1} vv={vrail2} vw={vrail3} vx={vrail4}
Vs1 SR1 0 PWL(0 0 35u 0 45u {vu} 65u {vu} 75u 0 115u 0 125u {vu} 205u {vu} 215u 0
+ 255u 0 265u {vu} 285u {vu} 295u 0)
Vs2 SR2 0 PWL(0 0 25u 0 35u {vv} 75u {vv} 85u 0 125u 0 135u {vv} 195u {vv} 205u 0
+ 245u 0 255u {vv} 295u {vv} 305u 0)
Vs3 SR3 0 PWL(0 0 15u 0 25u {vw} 85u {vw} 95u 0 135u 0 145u {vw} 185u {vw} 195u 0
+ 235u 0 245u {vw} 305u {vw} 315u 0)
Vs4 SR4 0 PWL(0 0 5u 0 15u {vx} 95u {vx} 105u 0 145u 0 155u {vx} 175u {vx} 185u 0
+ 225u 0 235u {vx} 315u {vx} 325u 0)

* control side, up first and down last
Vdd VDDS 0 PWL(0 0 1u {vdd} 106u {vdd} 107u 0 110u 0 111u {vdd} 216u {vdd} 217u 0
+ 220u 0 221u {vdd} 326u {vdd} 327u 0)
Vref VREFS 0 PWL(0 0 1u 1.0 106u 1.0 107u 0 110u 0 111u 1.0 216u 1.0 217u 0
+ 220u 0 221u 1.0 326u 1.0 327u 0)
Ibias 0 IBIAS PWL(0 0 1u 10u 106u 10u 107u 0 110u 0 111u 10u 216u 10u 217u 0
+ 220u 0 221u 10u 326u 10u 327u 0)

* reset released after VDD, asserted once in run 3 with every rail up
Vrst RST_S 0 PWL(0 0 2u 0 2.001u {vdd} 105u {vdd} 105.001u 0
+ 112u 0 112.001u {vdd} 215u {vdd} 215.001u 0
+ 222u 0 222.001u {vdd} 270u {vdd} 270.001u 0 274u 0 274.001u {vdd} 325u {vdd} 325.001u 0)

* envelope in band 1, then band 3 for run 3
Venv ENV_SRC 0 PWL(0 0.75 219u 0.75 219.01u 0.97)

* Put 1 Tohm from every node to ground. While the rails are out of order some wells and gates are
* held by leakage alone, and at ss_hot the solver stops there without it. It adds 3 pA at 3 V.
.option rshunt=1e12

* KLU factors this matrix in half the time of Sparse 1.3
.options klu

* Trip instants of the rail monitor from the start of a 10 us ramp. On these ramps the monitor
* trips at 90.1 to 90.4% of the nominal rail rising and 87.5 to 87.9% falling at every corner, and
* each rail lags its source by 0.2 us (20 mohm into 10 uF). Update these if the trips move.
.param lag=0.2u
.param rise1={lag + 10u*0.902*3.2/vu} fall1={lag + 10u*(1 - 0.877*3.2/vu)}
.param rise2={lag + 10u*0.902*2.4/vv} fall2={lag + 10u*(1 - 0.877*2.4/vv)}
.param rise3={lag + 10u*0.902*2.0/vw} fall3={lag + 10u*(1 - 0.877*2.0/vw)}
.param rise4={lag + 10u*0.902*1.7/vx} fall4={lag + 10u*(1 - 0.877*1.7/vx)}

* A step that spans a trip of the monitor or part of a VDD fall fails to converge, and every
* shorter retry fails too, down to "timestep too small". Force a timepoint every 4 ns from 100 ns
* before each trip to 150 ns after it, every 2 ns at the trips that move PG (the decoder and the
* power path switch within the same few ns), and every 20 ns through each VDD fall. From 0.4 to
* 4.4 us into each rising ramp a well follows its rail through the junction, and the free step
* (60 to 100 ns) reads its off current up to 5% low, so a timepoint is forced every 100 ns there.
* Each window is a PULSE source in a series string on 1 Mohm. Every pulse edge is a breakpoint,
* and ngspice restarts at a tenth of the gap after each one.

* run 1
Vpace1 PACE1 0 PULSE(0 1 5.4u 100n 100n 100n 400n 10) $ VR4 ramp
Vpace2 PACE2 PACE1 PULSE(0 1 {5u + rise4 - 100n} 4n 4n 4n 16n 16) $ VR4 rising trip
Vpace3 PACE3 PACE2 PULSE(0 1 15.4u 100n 100n 100n 400n 10) $ VR3 ramp
Vpace4 PACE4 PACE3 PULSE(0 1 {15u + rise3 - 100n} 4n 4n 4n 16n 16) $ VR3 rising trip
Vpace5 PACE5 PACE4 PULSE(0 1 25.4u 100n 100n 100n 400n 10) $ VR2 ramp
Vpace6 PACE6 PACE5 PULSE(0 1 {25u + rise2 - 100n} 4n 4n 4n 16n 16) $ VR2 rising trip
Vpace7 PACE7 PACE6 PULSE(0 1 35.4u 100n 100n 100n 400n 10) $ VR1 ramp
Vpace8 PACE8 PACE7 PULSE(0 1 {35u + rise1 - 100n} 2n 2n 2n 8n 31) $ VR1 rising trip, PG rise
Vpace9 PACE9 PACE8 PULSE(0 1 {65u + fall1 - 100n} 2n 2n 2n 8n 31) $ VR1 falling trip, PG fall
Vpace10 PACE10 PACE9 PULSE(0 1 {75u + fall2 - 100n} 4n 4n 4n 16n 16) $ VR2 falling trip
Vpace11 PACE11 PACE10 PULSE(0 1 {85u + fall3 - 100n} 4n 4n 4n 16n 16) $ VR3 falling trip
Vpace12 PACE12 PACE11 PULSE(0 1 {95u + fall4 - 100n} 4n 4n 4n 16n 16) $ VR4 falling trip
Vpace13 PACE13 PACE12 PULSE(0 1 105.95u 20n 20n 20n 80n 15) $ VDD fall

* run 2
Vpace14 PACE14 PACE13 PULSE(0 1 115.4u 100n 100n 100n 400n 10) $ VR1 ramp
Vpace15 PACE15 PACE14 PULSE(0 1 {115u + rise1 - 100n} 4n 4n 4n 16n 16) $ VR1 rising trip
Vpace16 PACE16 PACE15 PULSE(0 1 125.4u 100n 100n 100n 400n 10) $ VR2 ramp
Vpace17 PACE17 PACE16 PULSE(0 1 {125u + rise2 - 100n} 4n 4n 4n 16n 16) $ VR2 rising trip
Vpace18 PACE18 PACE17 PULSE(0 1 135.4u 100n 100n 100n 400n 10) $ VR3 ramp
Vpace19 PACE19 PACE18 PULSE(0 1 {135u + rise3 - 100n} 4n 4n 4n 16n 16) $ VR3 rising trip
Vpace20 PACE20 PACE19 PULSE(0 1 145.4u 100n 100n 100n 400n 10) $ VR4 ramp
Vpace21 PACE21 PACE20 PULSE(0 1 {145u + rise4 - 100n} 2n 2n 2n 8n 31) $ VR4 rising trip, PG rise
Vpace22 PACE22 PACE21 PULSE(0 1 {175u + fall4 - 100n} 2n 2n 2n 8n 31) $ VR4 falling trip, PG fall
Vpace23 PACE23 PACE22 PULSE(0 1 {185u + fall3 - 100n} 4n 4n 4n 16n 16) $ VR3 falling trip
Vpace24 PACE24 PACE23 PULSE(0 1 {195u + fall2 - 100n} 4n 4n 4n 16n 16) $ VR2 falling trip
Vpace25 PACE25 PACE24 PULSE(0 1 {205u + fall1 - 100n} 4n 4n 4n 16n 16) $ VR1 falling trip
Vpace26 PACE26 PACE25 PULSE(0 1 215.95u 20n 20n 20n 80n 15) $ VDD fall

* run 3
Vpace27 PACE27 PACE26 PULSE(0 1 225.4u 100n 100n 100n 400n 10) $ VR4 ramp
Vpace28 PACE28 PACE27 PULSE(0 1 {225u + rise4 - 100n} 4n 4n 4n 16n 16) $ VR4 rising trip
Vpace29 PACE29 PACE28 PULSE(0 1 235.4u 100n 100n 100n 400n 10) $ VR3 ramp
Vpace30 PACE30 PACE29 PULSE(0 1 {235u + rise3 - 100n} 4n 4n 4n 16n 16) $ VR3 rising trip
Vpace31 PACE31 PACE30 PULSE(0 1 245.4u 100n 100n 100n 400n 10) $ VR2 ramp
Vpace32 PACE32 PACE31 PULSE(0 1 {245u + rise2 - 100n} 4n 4n 4n 16n 16) $ VR2 rising trip
Vpace33 PACE33 PACE32 PULSE(0 1 255.4u 100n 100n 100n 400n 10) $ VR1 ramp
Vpace34 PACE34 PACE33 PULSE(0 1 {255u + rise1 - 100n} 2n 2n 2n 8n 31) $ VR1 rising trip, PG rise
Vpace35 PACE35 PACE34 PULSE(0 1 {285u + fall1 - 100n} 2n 2n 2n 8n 31) $ VR1 falling trip, PG fall
Vpace36 PACE36 PACE35 PULSE(0 1 {295u + fall2 - 100n} 4n 4n 4n 16n 16) $ VR2 falling trip
Vpace37 PACE37 PACE36 PULSE(0 1 {305u + fall3 - 100n} 4n 4n 4n 16n 16) $ VR3 falling trip
Vpace38 PACE38 PACE37 PULSE(0 1 {315u + fall4 - 100n} 4n 4n 4n 16n 16) $ VR4 falling trip
Vpace39 PACE39 PACE38 PULSE(0 1 325.95u 20n 20n 20n 80n 15) $ VDD fall
Rpace PACE39 0 1meg

* scripts/powerup_measure.py reads powerup.dat and prints each run's figures once the run has
* ended. A switch counts as off from the first point at which its select is low and its gate is
* within 50 mV of its well, or 20 ns after its select fell if the gate never gets there, until
* its select rises again. Its off current is the peak drain current of the switch device over
* that time. At ff_hot switch 1 still carries 2 mA of its own turn-off edge with its gate 0.1 V
* below its well, so a 0.1 V rule would read the edge as off current.

.control
set num_threads=1
save v(xdut.pg)
+ v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+ v(xdut.xpower.gate1) v(xdut.xpower.gate2) v(xdut.xpower.gate3) v(xdut.xpower.gate4)
+ v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)
+ v(xdut.xpower.rail1) v(xdut.xpower.rail2) v(xdut.xpower.rail3) v(xdut.xpower.rail4)
+ v(xdut.xpower.out1) v(xdut.xpower.out2) v(xdut.xpower.out3) v(xdut.xpower.out4)
+ @n.xdut.xpower.xsw1.xm1.nsg13_hv_pmos[ids] @n.xdut.xpower.xsw2.xm1.nsg13_hv_pmos[ids]
+ @n.xdut.xpower.xsw3.xm1.nsg13_hv_pmos[ids] @n.xdut.xpower.xsw4.xm1.nsg13_hv_pmos[ids]
tran 10n 330u 0 500n

* write the switch terminals for the power-up measurement
let pg = v(xdut.pg)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let sel3 = v(xdut.sel3)
let sel4 = v(xdut.sel4)
let gate1 = v(xdut.xpower.gate1)
let gate2 = v(xdut.xpower.gate2)
let gate3 = v(xdut.xpower.gate3)
let gate4 = v(xdut.xpower.gate4)
let well1 = v(xdut.vmax1)
let well2 = v(xdut.vmax2)
let well3 = v(xdut.vmax3)
let well4 = v(xdut.vmax4)
let rail1 = v(xdut.xpower.rail1)
let rail2 = v(xdut.xpower.rail2)
let rail3 = v(xdut.xpower.rail3)
let rail4 = v(xdut.xpower.rail4)
let out1 = v(xdut.xpower.out1)
let out2 = v(xdut.xpower.out2)
let out3 = v(xdut.xpower.out3)
let out4 = v(xdut.xpower.out4)
let ids1 = @n.xdut.xpower.xsw1.xm1.nsg13_hv_pmos[ids]
let ids2 = @n.xdut.xpower.xsw2.xm1.nsg13_hv_pmos[ids]
let ids3 = @n.xdut.xpower.xsw3.xm1.nsg13_hv_pmos[ids]
let ids4 = @n.xdut.xpower.xsw4.xm1.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata powerup.dat pg sel1 sel2 sel3 sel4 gate1 gate2 gate3 gate4 well1 well2 well3 well4
+ rail1 rail2 rail3 rail4 out1 out2 out3 out4 ids1 ids2 ids3 ids4
.endc
.end
