* NORMAL OPERATION OF THE PAIR
.include $ROOT/cells/fd_iq.spice
.include $ROOT/benches/include/supply.sp
.include $ROOT/benches/include/rf_source.sp
.include $ROOT/benches/include/iq_sources.sp
.include $ROOT/benches/include/iq_idle.sp
.include $ROOT/benches/include/trim.sp
