* hoasmix compression at 0 dBm

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

* trapezoidal rule at a 2 ps step
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm)

* small signal, phase 0 until the loops settle at 90 ns, then phase 90
alterparam rf_phase_step = 90
alterparam rf_step_at = 90n
alterparam rf_step_every = 40n
reset
tran 2p 130n
wrdata c0_ss.txt v(ifp) v(ifm) v(refp) v(refm)

* 0 dBm, phase 0 until 90 ns, then 45, 90 and 135, each turned over 10 ns
alterparam rf_dbm = 0
alterparam rf_phase_step = 45
alterparam rf_step_every = 50n
alterparam rf_step_ramp = 10n
reset
tran 2p 240n
wrdata c0_ls.txt v(ifp) v(ifm) v(refp) v(refm)
.endc

.end
