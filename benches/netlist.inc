* ortdss netlist levels above the leaf cells
.include $ROOT/circuits/ortdss.sp
.include $ROOT/circuits/comparator_bank.sp
.include $ROOT/circuits/power_stage.sp
.include $ROOT/build/decoder/decoder.sp
