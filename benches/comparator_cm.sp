Comparator common-mode bench: pair saturation margin and delay

* supply, reference and bias
VDD vdd 0 {vdd}
VREFS vrefs 0 1.0
RREF vrefs vref 100
IBIAS vdd ibias 10u

Xladder vref tap070 tap080 tap090 0 ladder
Xbias ibias tail1 tail2 tail3 0 bias

* envelope through its source resistance
* Sweep 0.55 to 1.05 V at 1 mV/ns, then cross 0.90 V up and down at 0.5 mV/ns.
VENV envs 0 pwl(
+ 0n 0.550 50n 0.550 550n 1.050 600n 1.050
+ 700n 0.870 740n 0.870 860n 0.930 900n 0.930 1020n 0.870 1060n 0.870)
RENV envs env 1k

* comparators at both ends of the ladder
Xlow env tap070 tail1 ibias outlow vdd 0 comparator
Xhigh env tap090 tail3 ibias outhigh vdd 0 comparator

* standard-cell loads
Xload1 ylow outlow vdd 0 sg13g2_inv_1
Xload2 yhigh1 outhigh vdd 0 sg13g2_inv_1
Xload3 yhigh2 outhigh vdd 0 sg13g2_inv_1

.save v(env) v(vdd) v(outlow) v(outhigh) v(tail1) v(tail3)
.save v(xlow.left) v(xlow.right) v(xhigh.left) v(xhigh.right)
.save @n.xlow.xm1.nsg13_lv_nmos[vdss] @n.xlow.xm2.nsg13_lv_nmos[vdss]
.save @n.xhigh.xm1.nsg13_lv_nmos[vdss] @n.xhigh.xm2.nsg13_lv_nmos[vdss]
.save @n.xbias.xm1.nsg13_lv_nmos[vdss] @n.xbias.xm3.nsg13_lv_nmos[vdss]

.control
set num_threads=1
tran 0.2n 1060n

* take VDS minus VDSAT of each pair device over the sweep
let margin_low_inp = v(xlow.left) - v(tail1) - @n.xlow.xm1.nsg13_lv_nmos[vdss]
let margin_low_inn = v(xlow.right) - v(tail1) - @n.xlow.xm2.nsg13_lv_nmos[vdss]
let margin_high_inp = v(xhigh.left) - v(tail3) - @n.xhigh.xm1.nsg13_lv_nmos[vdss]
let margin_high_inn = v(xhigh.right) - v(tail3) - @n.xhigh.xm2.nsg13_lv_nmos[vdss]
let margin_tail_low = v(tail1) - @n.xbias.xm1.nsg13_lv_nmos[vdss]
let margin_tail_high = v(tail3) - @n.xbias.xm3.nsg13_lv_nmos[vdss]
meas tran low_inp_min min margin_low_inp from=50n to=550n
meas tran low_inn_min min margin_low_inn from=50n to=550n
meas tran high_inp_min min margin_high_inp from=50n to=550n
meas tran high_inn_min min margin_high_inn from=50n to=550n
meas tran tail_low_min min margin_tail_low from=50n to=550n
meas tran tail_high_min min margin_tail_high from=50n to=550n

* time the 0.90 V comparator from the designed trip levels to a full logic edge
let level_high = 0.9 * v(vdd)[0]
let level_low = 0.1 * v(vdd)[0]
meas tran cross_rise when v(env)=0.905 rise=1 from=700n
meas tran cross_fall when v(env)=0.895 fall=1 from=900n
meas tran edge_rise when v(outhigh)=$&level_high rise=1 from=700n
meas tran edge_fall when v(outhigh)=$&level_low fall=1 from=900n

* report the smaller margin of each pair
let pair_margin_070_mv = 500 * (low_inp_min + low_inn_min - abs(low_inp_min - low_inn_min))
let pair_margin_090_mv = 500 * (high_inp_min + high_inn_min - abs(high_inp_min - high_inn_min))
let tail_margin_mv = 500 * (tail_low_min + tail_high_min - abs(tail_low_min - tail_high_min))
let delay_rise_ns = 1e9 * (edge_rise - cross_rise)
let delay_fall_ns = 1e9 * (edge_fall - cross_fall)
print pair_margin_070_mv pair_margin_090_mv tail_margin_mv
print delay_rise_ns delay_fall_ns
.endc

.end
