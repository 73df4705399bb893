ortdss quiescent bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* envelope held in each band for 200 ns
Venv ENV_SRC 0 PWL(0 0.60 200n 0.60 202n 0.75 400n 0.75 402n 0.85 600n 0.85 602n 0.97 800n 0.97)

.control
set num_threads=1
save v(vdd) i(vamdd) v(vref) i(vamref) v(ibias)
* power-on operating point
optran 1 0 0 1n 3u 1u
tran 0.5n 800n

* control power: VDD, VREF and IBIAS, late in each hold
let control = v(vdd)*i(vamdd) + v(vref)*i(vamref) + v(ibias)*10u
meas tran p0 avg control from=150n to=195n
meas tran p1 avg control from=350n to=395n
meas tran p2 avg control from=550n to=595n
meas tran p3 avg control from=750n to=795n
let mw0 = p0*1000
let mw1 = p1*1000
let mw2 = p2*1000
let mw3 = p3*1000
echo "control_mw = $&mw0"
echo "control_mw = $&mw1"
echo "control_mw = $&mw2"
echo "control_mw = $&mw3"
.endc
.end
