* hoasmix 25 MHz IF record

.param lo_freq = 8.025g
.param rf_freq = 24.1g
.include $ROOT/benches/setup.inc

* trapezoidal rule at a 2 ps step
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm)
tran 2p 108n
wrdata ifrun.txt v(ifp) v(ifm) v(refp) v(refm)
.endc

.end
