Threshold bench: comparator midpoints and hysteresis with the ladder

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

* envelope through its source resistance
* Each threshold is crossed at 0.25 mV/ns over 50 mV, with 5 ns slews in between.
VENV envs 0 pwl(
+ 0n 0.600 50n 0.600
+ 55n 0.675 255n 0.725
+ 260n 0.775 460n 0.825
+ 465n 0.875 665n 0.925
+ 670n 1.000 720n 1.000
+ 725n 0.925 925n 0.875
+ 930n 0.825 1130n 0.775
+ 1135n 0.725 1335n 0.675
+ 1340n 0.600 1360n 0.600)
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

.save v(env) v(t1) v(t2) v(t3) v(pg)

.control
set num_threads=1
* Step at most 2 ns on the ramps, 0.5 mV of ENV. The trip edges take their own short steps,
* and every sample's midpoint moved by less than 0.02 mV from a 0.5 ns cap.
tran 2n 1360n

* find the trip points at half supply
meas tran up070 find v(env) when v(t1)=0.6 rise=1
meas tran up080 find v(env) when v(t2)=0.6 rise=1
meas tran up090 find v(env) when v(t3)=0.6 rise=1
meas tran down070 find v(env) when v(t1)=0.6 fall=1
meas tran down080 find v(env) when v(t2)=0.6 fall=1
meas tran down090 find v(env) when v(t3)=0.6 fall=1

* report midpoint error and hysteresis
let error_070_mv = ((up070 + down070) / 2 - 0.70) * 1000
let error_080_mv = ((up080 + down080) / 2 - 0.80) * 1000
let error_090_mv = ((up090 + down090) / 2 - 0.90) * 1000
let hysteresis_070_mv = (up070 - down070) * 1000
let hysteresis_080_mv = (up080 - down080) * 1000
let hysteresis_090_mv = (up090 - down090) * 1000
print error_070_mv error_080_mv error_090_mv
print hysteresis_070_mv hysteresis_080_mv hysteresis_090_mv
.endc

.end
