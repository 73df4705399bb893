ortdss ramp bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* envelope ramps through each threshold
* Each ramp runs from 30 mV on one side of its threshold to 30 mV on the other and is
* followed by an 80 ns hold in the new band. The first hold in each band gives that level's
* settled output. ENV moves fast (5 ns) only within a band.
Venv ENV_SRC 0 PWL(
+ 0n 0.600 80n 0.600
+ 85n 0.670 205n 0.730 285n 0.730
+ 290n 0.770 410n 0.830 490n 0.830
+ 495n 0.870 615n 0.930 695n 0.930
+ 815n 0.870 895n 0.870
+ 955n 0.930 1035n 0.930
+ 1095n 0.870 1175n 0.870
+ 1180n 0.830 1300n 0.770 1380n 0.770
+ 1385n 0.730 1505n 0.670 1585n 0.670)

.control
set num_threads=1
save v(env_src) v(out)

* power-on operating point
optran 0 0 0 5n 3u 1u

* step at most 0.5 ns
* With 1 ns steps the ff_cold run stopped with 'timestep too small' on the first up-step.
tran 0.2n 1585n 0 0.5n

* print the start state
.include $ROOT/benches/start.inc

* waveforms for the ramp measurement
let env = v(env_src)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat env out
.endc
.end
