ortdss quiescent bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc

* supplies
Vs1 SR1 0 {vrail1}
Vs2 SR2 0 {vrail2}
Vs3 SR3 0 {vrail3}
Vs4 SR4 0 {vrail4}
Vdd VDDS 0 {vdd}
Vref VREFS 0 1.0
Ibias 0 IBIAS 10u
Vrst RST_S 0 PWL(0 0 5n 0 6n {vdd})

* envelope held in each band for 200 ns
Venv ENV_SRC 0 PWL(0 0.60 200n 0.60 202n 0.75 400n 0.75 402n 0.85 600n 0.85 602n 0.97 800n 0.97)

.control
set num_threads=1
save v(vdd) i(vamdd) v(vref) i(vamref) v(ibias)
* Find the operating point as a power-on, because Newton finds none for the whole circuit
* from its reset state. Every supply ramps over 1 us with RST_N low, and 2 us more settle the
* 10 uF rail capacitors.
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
