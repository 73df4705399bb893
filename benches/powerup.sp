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

* Force timepoints every 0.5 ns through each supply, PG and RST_N edge. Every stage of the
* monitor, decoder and power path switches within a few ns there, and a 20 ns step that spans
* them all fails to converge. The PG windows cover the 90% trip of the last rail up and the
* 88% trip of the first rail down over the rail tolerance, with the 0.3 us lag of the rail filter.
.param pace_period=2n
Vpace1 PACE1 0 PULSE(0 1 0 0.5n 0.5n 0.5n {pace_period} 1300)
Vpace2 PACE2 0 PULSE(0 1 43.2u 0.5n 0.5n 0.5n {pace_period} 1000)
Vpace3 PACE3 0 PULSE(0 1 65.4u 0.5n 0.5n 0.5n {pace_period} 1000)
Vpace4 PACE4 0 PULSE(0 1 104.9u 0.5n 0.5n 0.5n {pace_period} 1500)
Vpace5 PACE5 0 PULSE(0 1 110u 0.5n 0.5n 0.5n {pace_period} 1300)
Vpace6 PACE6 0 PULSE(0 1 153.2u 0.5n 0.5n 0.5n {pace_period} 1000)
Vpace7 PACE7 0 PULSE(0 1 175.4u 0.5n 0.5n 0.5n {pace_period} 1000)
Vpace8 PACE8 0 PULSE(0 1 214.9u 0.5n 0.5n 0.5n {pace_period} 1500)
Vpace9 PACE9 0 PULSE(0 1 220u 0.5n 0.5n 0.5n {pace_period} 1300)
Vpace10 PACE10 0 PULSE(0 1 263.2u 0.5n 0.5n 0.5n {pace_period} 1000)
Vpace11 PACE11 0 PULSE(0 1 269.95u 0.5n 0.5n 0.5n {pace_period} 150)
Vpace12 PACE12 0 PULSE(0 1 273.95u 0.5n 0.5n 0.5n {pace_period} 150)
Vpace13 PACE13 0 PULSE(0 1 285.4u 0.5n 0.5n 0.5n {pace_period} 1000)
Vpace14 PACE14 0 PULSE(0 1 324.9u 0.5n 0.5n 0.5n {pace_period} 1500)
Rpace1 PACE1 0 1meg
Rpace2 PACE2 0 1meg
Rpace3 PACE3 0 1meg
Rpace4 PACE4 0 1meg
Rpace5 PACE5 0 1meg
Rpace6 PACE6 0 1meg
Rpace7 PACE7 0 1meg
Rpace8 PACE8 0 1meg
Rpace9 PACE9 0 1meg
Rpace10 PACE10 0 1meg
Rpace11 PACE11 0 1meg
Rpace12 PACE12 0 1meg
Rpace13 PACE13 0 1meg
Rpace14 PACE14 0 1meg

* scripts/powerup_measure.py reads powerup.dat and prints each run's figures once the run has
* ended. A switch counts as off from the first point at which its select is low and its gate is
* within 0.1 V of its well, or 20 ns after its select fell if the gate never gets there, until
* its select rises again. Its off current is the peak drain current of the switch device over
* that time.

.control
set num_threads=1
save v(vdd) v(xdut.pg)
+ v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+ v(xdut.xpower.gate1) v(xdut.xpower.gate2) v(xdut.xpower.gate3) v(xdut.xpower.gate4)
+ v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)
+ v(xdut.xpower.rail1) v(xdut.xpower.rail2) v(xdut.xpower.rail3) v(xdut.xpower.rail4)
+ v(xdut.xpower.out1) v(xdut.xpower.out2) v(xdut.xpower.out3) v(xdut.xpower.out4)
+ @n.xdut.xpower.xsw1.xm1.nsg13_hv_pmos[ids] @n.xdut.xpower.xsw2.xm1.nsg13_hv_pmos[ids]
+ @n.xdut.xpower.xsw3.xm1.nsg13_hv_pmos[ids] @n.xdut.xpower.xsw4.xm1.nsg13_hv_pmos[ids]
tran 10n 330u 0 20n

* write the switch terminals for the power-up measurement
let vdd = v(vdd)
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
wrdata powerup.dat vdd pg sel1 sel2 sel3 sel4 gate1 gate2 gate3 gate4 well1 well2 well3 well4
+ rail1 rail2 rail3 rail4 out1 out2 out3 out4 ids1 ids2 ids3 ids4
.endc
.end
