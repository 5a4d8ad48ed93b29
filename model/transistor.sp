* hoasmix model comparison, whole IP at zero IF
.include $HEADER
.include $NETLIST
.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
* trapezoidal rule at a 2 ps step
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm) v(xdut.g2p) v(xdut.g2m)

* phase 0 until the loops settle, phase 90, then no RF for the offset
alterparam rf_phase_step = 90
alterparam rf_step_at = $STEP_AT
alterparam rf_step_every = $STEP_EVERY
alterparam rf_off_at = $OFF_AT
reset
tran 2p $STOP
wrdata transistor.txt v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm) v(xdut.g2p) v(xdut.g2m)
.endc
.end
