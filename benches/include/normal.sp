* NORMAL OPERATION
.include $ROOT/cells/field_doubler.spice
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/rf_source.sp
.include $ROOT/benches/include/lo_source.sp
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/test_idle.sp
.include $ROOT/benches/include/trim.sp
