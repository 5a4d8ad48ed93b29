* hoasmix 25 MHz IF record

.param lo_freq = 8.025g
.param rf_freq = 24.1g
.include $ROOT/benches/setup.inc

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm)
tran 1p 108n
wrdata ifrun.txt v(ifp) v(ifm) v(refp) v(refm)
.endc

.end
