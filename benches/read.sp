* Subdra read bench: critical column read at the corner supply, with its row path and output latch
.include $ROOT/spice/control.spice
.include $ROOT/spice/column.spice
.param vread={vdd}
.param boost_off=0
.include $ROOT/benches/column_loads.cir
.include $ROOT/benches/read_path.cir
.end
