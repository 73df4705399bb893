ortdss drop bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* envelope held in each band for 70 ns
* The stage powers up into band 1. After a step the drop is within 0.01 mV of its
* 250 ns value once 40 ns have passed, so each band is read over its last 25 ns.
Venv ENV_SRC 0 PWL(0 0.60 70n 0.60 72n 0.75 140n 0.75 142n 0.85 210n 0.85 212n 0.97 280n 0.97)

.control
set num_threads=1
save v(out) v(vr1) v(vr2) v(vr3) v(vr4)
+ v(vdd) v(env) v(xdut.pg) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+ v(xdut.above2) v(xdut.above3) v(xdut.above4)
+ v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)
+ v(xdut.selh1) v(xdut.selh2) v(xdut.selh3) v(xdut.selh4)
+ v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.selb4)
+ v(xdut.aboveh2) v(xdut.aboveh3) v(xdut.aboveh4)
+ v(xdut.aboveb2) v(xdut.aboveb3) v(xdut.aboveb4)

* power-on operating point
optran 0 0 0 5n 3u 1u
tran 0.5n 280n 0 2n

* print the start state
foreach node vdd env
  let start_value = v($node)[0]
  echo start_{$node}_v = $&start_value
end
foreach node pg sel1 sel2 sel3 sel4 above2 above3 above4 vmax1 vmax2 vmax3 vmax4
+ selh1 selh2 selh3 selh4 selb1 selb2 selb3 selb4 aboveh2 aboveh3 aboveh4 aboveb2 aboveb3 aboveb4
  let start_value = v(xdut.$node)[0]
  echo start_{$node}_v = $&start_value
end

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
