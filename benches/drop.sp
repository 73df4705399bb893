ortdss drop bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* envelope held in each band for 250 ns
Venv ENV_SRC 0 PWL(0 0.60 250n 0.60 252n 0.75 500n 0.75 502n 0.85 750n 0.85 752n 0.97 1u 0.97)

.control
set num_threads=1
save v(out) v(vr1) v(vr2) v(vr3) v(vr4)
* power-on operating point
optran 1 0 0 1n 3u 1u
tran 0.5n 1u

* rail pin minus output, end of each hold
let drop4 = v(vr4) - v(out)
let drop3 = v(vr3) - v(out)
let drop2 = v(vr2) - v(out)
let drop1 = v(vr1) - v(out)
meas tran d4 avg drop4 from=220n to=245n
meas tran d3 avg drop3 from=470n to=495n
meas tran d2 avg drop2 from=720n to=745n
meas tran d1 avg drop1 from=970n to=995n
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
