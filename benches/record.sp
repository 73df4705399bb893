ortdss record bench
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

* band holds, lead-in and 2 us record window
.include $ROOT/build/envelope/record_2us.inc

.control
set num_threads=1
save v(env_src) v(out) v(vr1) v(vr2) v(vr3) v(vr4) v(vdd) v(vref) v(ibias)
+ i(vam1) i(vam2) i(vam3) i(vam4) i(vamdd) i(vamref)
+ v(xdut.xpower.vmax1) v(xdut.xpower.vmax2) v(xdut.xpower.vmax3) v(xdut.xpower.vmax4)
* Find the operating point as a power-on, because Newton finds none for the whole circuit
* from its reset state. Every supply ramps over 1 us with RST_N low, and 2 us more settle the
* 10 uF rail capacitors.
optran 1 0 0 1n 3u 1u
tran 0.2n 2.5u

* waveforms for the record measurement
let env = v(env_src)
let out = v(out)
let p_load = v(out)*v(out)/25
let p_in = v(vr1)*i(vam1) + v(vr2)*i(vam2) + v(vr3)*i(vam3) + v(vr4)*i(vam4) + v(vdd)*i(vamdd) + v(vref)*i(vamref) + v(ibias)*10u
let vr1 = v(vr1)
let vr2 = v(vr2)
let vr3 = v(vr3)
let vr4 = v(vr4)
let vmax1 = v(xdut.xpower.vmax1)
let vmax2 = v(xdut.xpower.vmax2)
let vmax3 = v(xdut.xpower.vmax3)
let vmax4 = v(xdut.xpower.vmax4)
set wr_singlescale
set wr_vecnames
wrdata record.dat env out p_load p_in vr1 vr2 vr3 vr4 vmax1 vmax2 vmax3 vmax4
.endc
.end
