ortdss quiescent bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* envelope held in each band for 70 ns
* The stage powers up into band 0, on VR4. After a step the control power is within 0.2% of its
* 200 ns value once 20 ns have passed.
Venv ENV_SRC 0 PWL(0 0.60 70n 0.60 72n 0.75 140n 0.75 142n 0.85 210n 0.85 212n 0.97 280n 0.97)

.control
set num_threads=1
save v(vdd) i(vamdd) v(vref) i(vamref) v(ibias)

* power-on operating point
optran 0 0 0 5n 3u 1u
tran 0.5n 280n 0 2n

* print the start state
.include $ROOT/benches/start.inc

* control power: VDD, VREF and IBIAS, late in each hold
let control = v(vdd)*i(vamdd) + v(vref)*i(vamref) + v(ibias)*10u
meas tran p0 avg control from=20n to=65n
meas tran p1 avg control from=95n to=135n
meas tran p2 avg control from=165n to=205n
meas tran p3 avg control from=235n to=275n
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
