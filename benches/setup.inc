* hoasmix bench setup
.include $ROOT/benches/levels.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/lo_balun.inc
.include $ROOT/benches/rf_balun.inc
.include $ROOT/spice/hoasmix.spice
.include $ROOT/benches/fixture.inc
.options method=gear reltol=1e-3
