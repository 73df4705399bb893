ortdss record bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* band holds, lead-in and 2 us record window
.include $ROOT/build/envelope/record_2us.inc

* pacer, transient and record file
.include $ROOT/benches/record_run.inc
.end
