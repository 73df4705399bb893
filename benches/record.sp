ortdss record bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* band holds, lead-in and 2 us record window
.include $ROOT/build/envelope/record_2us.inc

.control
set num_threads=1
save v(env_src) v(out) v(vr1) v(vr2) v(vr3) v(vr4) v(vdd) v(vref) v(ibias)
+ i(vam1) i(vam2) i(vam3) i(vam4) i(vamdd) i(vamref)
+ v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)
* power-on operating point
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
let vmax1 = v(xdut.vmax1)
let vmax2 = v(xdut.vmax2)
let vmax3 = v(xdut.vmax3)
let vmax4 = v(xdut.vmax4)
set wr_singlescale
set wr_vecnames
wrdata record.dat env out p_load p_in vr1 vr2 vr3 vr4 vmax1 vmax2 vmax3 vmax4
.endc
.end
