ortdss second record bench
.include $ROOT/benches/netlist.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/supplies.inc

* band holds, lead-in and 2 us window of the second record
.include $ROOT/tests/cases/record_second_2us.inc

* pacer, transient and record file
.include $ROOT/benches/record_run.inc
.end
