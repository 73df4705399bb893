Hysteresis bench: static trip points by DC sweeps up and down

.include $ROOT/circuits/comparator_bank.sp

* supplies and rails
VDD vdd 0 {vdd}
VR1 vr1 0 {vrail1}
VR2 vr2 0 {vrail2}
VR3 vr3 0 {vrail3}
VR4 vr4 0 {vrail4}

* reference and bias
VREFS vrefs 0 1.0
RREF vrefs vref 100
IBIAS vdd ibias 10u

* envelope from the sweep index
* One DC sweep of the index takes ENV from 0.60 V up to 1.00 V and back, so every point
* starts from the solution of the one before and a latch keeps its state. The index moves
* ENV by 1 mV a point away from the thresholds and by 0.05 mV within 15 mV of each.
VINDEX index 0 0
BENV envs 0 V = pwl(v(index),
+ 0, 0.600, 85, 0.685, 685, 0.715, 755, 0.785, 1355, 0.815, 1425, 0.885, 2025, 0.915, 2110, 1.000,
+ 2195, 0.915, 2795, 0.885, 2865, 0.815, 3465, 0.785, 3535, 0.715, 4135, 0.685, 4220, 0.600)
RENV envs env 1k

* level shifters idle, wells on their rails
Xbank env vref ibias vr1 vr2 vr3 vr4 t1 t2 t3 pg
+ 0 0 0 0 0 0 0 vr1 vr2 vr3 vr4
+ selh1 selh2 selh3 selh4 selb1 selb2 selb3 selb4 selc1 selc2 selc3 selc4
+ aboveh2 aboveh3 aboveh4 aboveb2 aboveb3 aboveb4 abovec2 abovec3 abovec4 vdd 0 comparator_bank

* standard-cell loads
Xload1 y1 t1 vdd 0 sg13g2_inv_1
Xload2 y2 t2 vdd 0 sg13g2_inv_1
Xload3 y3 t3 vdd 0 sg13g2_inv_1
Xload4 y4 pg vdd 0 sg13g2_inv_1

* Newton limit
* Newton needs more than 200 iterations to jump a comparator's fold at ss_hot.
.options itl2=1000

.save v(index) v(env) v(vdd) v(t1) v(t2) v(t3)

.control
set num_threads=1

* fresh solves of the first point only
* A point that fails its Newton iterations is solved again from scratch by gmin and source
* stepping, which can flip a latch without a word. The first point, 100 mV from every
* threshold, needs them at ss_cold. It is solved alone first, and the measurement refuses
* the sweep if its log shows more of them than that. The transient operating point,
* which ngspice 45 also tries by default, stays off.
optran 1 1 1 0 1n 0
echo hysteresis_first_point
dc vindex 0 0 1
echo hysteresis_sweep
dc vindex 0 4220 1

* sweep for the measurement
let sweep = v(index)
let env = v(env)
let vdd = v(vdd)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
set wr_singlescale
set wr_vecnames
wrdata hysteresis.dat sweep env vdd t1 t2 t3
.endc

.end
