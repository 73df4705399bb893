* ortdss steady supplies

* Decks that include these supplies start with `optran 0 0 0 5n 3u 1u`, which finds the
* operating point as a power-on, because Newton finds none for the whole circuit. Every
* supply ramps over 1 us, the power-on reset then releases RST_N, and the stage settles
* into the band of ENV by 3 us with the 10 uF rail capacitors within 0.1 mV of their
* sources. Steps of up to 5 ns take half the iterations of 1 ns steps and end within
* 0.3 mV of their state. With 10 ns steps the switch turn-on after the reset stopped at
* ss_cold with 'timestep too small'.

* linear solver
* KLU keeps its ordering at -40 C, where Sparse 1.3 lost the diagonal pivots (40,000
* fill-ins against 7,600 at tt) and spent three quarters of the ss_cold record factoring.
.options klu

* rails, control supply, reference
Vs1 SR1 0 {vrail1}
Vs2 SR2 0 {vrail2}
Vs3 SR3 0 {vrail3}
Vs4 SR4 0 {vrail4}
Vdd VDDS 0 {vdd}
Vref VREFS 0 1.0

* bias current
* The 10 uA follow a voltage source through a transconductance. ngspice goes on applying
* its ramp to current sources after the ramp time, which took IBIAS to zero at 2 us and
* back at 3 us.
Vbias BIASREF 0 1
Gbias 0 IBIAS BIASREF 0 10u

* power-on reset
* RST_N rises once VDD has been up for a few tenths of a microsecond, so the switches turn
* on after the ramp. A release during the ramp took half as many iterations again, and
* RST_N high from the start stopped the 10 ns power-on with 'timestep too small'.
Rpor VDDS POR 500k
Cpor POR 0 1p
Brst RST_S 0 V = {vdd} * max(0, min(1, 4 * v(POR) / {vdd} - 2))

* Save the start state
* The decks print it at t=0 of their transient through start.inc, for the start check.
.save v(vdd) v(env) v(xdut.pg) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+ v(xdut.above2) v(xdut.above3) v(xdut.above4) v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)
+ v(xdut.selh1) v(xdut.selh2) v(xdut.selh3) v(xdut.selh4) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.selb4)
+ v(xdut.aboveh2) v(xdut.aboveh3) v(xdut.aboveh4) v(xdut.aboveb2) v(xdut.aboveb3) v(xdut.aboveb4)
