* ortdss record run

* time step pacer
* The worst forward bias of the lead-in jump moves with a comparator edge by tens of
* picoseconds, so each comparator needs steps of about 0.2 ns while it resolves (741 mV
* against 829 mV at ss_cold with 1 ns steps). The two sine charges cap the step from the
* moment ENV comes within 15 mV of a threshold until that comparator has switched, and
* elsewhere the step may reach 1 ns. The pacer reads the stage and loads nothing.
Bpending PENDING 0 V = max(max(
+ (v(xdut.t1) > 0.6) ? (v(env) < 0.715) : (v(env) > 0.685),
+ (v(xdut.t2) > 0.6) ? (v(env) < 0.815) : (v(env) > 0.785)),
+ (v(xdut.t3) > 0.6) ? (v(env) < 0.915) : (v(env) > 0.885))
* soften the switching of the pacer
Rpace PENDING PACE 1k
Cpace PACE 0 1p
Bpace1 PACE1 0 V = v(PACE) * (2 + sin(1.885e9 * time))
Cpace1 PACE1 0 1p
Bpace2 PACE2 0 V = v(PACE) * (2 + cos(1.885e9 * time))
Cpace2 PACE2 0 1p

.control
set num_threads=1
save v(env_src) v(out) v(vr1) v(vr2) v(vr3) v(vr4) v(vdd) v(vref) v(ibias)
+ i(vam1) i(vam2) i(vam3) i(vam4) i(vamdd) i(vamref)
+ v(xdut.vmax1) v(xdut.vmax2) v(xdut.vmax3) v(xdut.vmax4)

* power-on operating point
optran 0 0 0 5n 3u 1u
tran 0.2n 2.5u 0 1n

* print the start state
.include $ROOT/benches/start.inc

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
