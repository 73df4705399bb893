ortdss drop bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* envelope held in each band for 70 ns
* The stage powers up into band 0, on VR4. After a step the drop is within 0.01 mV of its
* 250 ns value once 40 ns have passed, so each band is read over its last 25 ns.
Venv ENV_SRC 0 PWL(0 0.60 70n 0.60 72n 0.75 140n 0.75 142n 0.85 210n 0.85 212n 0.97 280n 0.97)

.control
set num_threads=1
save v(out) v(vr1) v(vr2) v(vr3) v(vr4)

* power-on operating point
optran 0 0 0 5n 3u 1u
tran 0.5n 280n 0 2n

* print the start state
.include $ROOT/benches/start.inc

* rail pin minus output, end of each hold
let drop4 = v(vr4) - v(out)
let drop3 = v(vr3) - v(out)
let drop2 = v(vr2) - v(out)
let drop1 = v(vr1) - v(out)
meas tran d4 avg drop4 from=40n to=65n
meas tran d3 avg drop3 from=110n to=135n
meas tran d2 avg drop2 from=180n to=205n
meas tran d1 avg drop1 from=250n to=275n
let mv4 = d4*1000
let mv3 = d3*1000
let mv2 = d2*1000
let mv1 = d1*1000
echo "drop_mv = $&mv4"
echo "drop_mv = $&mv3"
echo "drop_mv = $&mv2"
echo "drop_mv = $&mv1"
.endc
.end
