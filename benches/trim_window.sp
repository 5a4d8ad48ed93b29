* hoasmix conduction window at the chosen trim code

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc

* trapezoidal rule at a 2 ps step
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(xdut.hp) v(xdut.hm) v(vdd) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m)
alterparam rf_emf = 0
reset
tran 2p 30n
wrdata window_trim.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)

* turn-on level at the settled hold common mode, as in the lo_window bench
let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
meas tran hold_level avg hold_cm from=29n to=30n
alter vreplica_source dc = $&hold_level
dc vreplica_gate 0.2 1.2 0.004
let replica_current = -i(vreplica_drain)
meas dc von find v(replica_gate) when replica_current=1.54e-6
echo "von = $&von" > von_trim.txt
.endc

.end
