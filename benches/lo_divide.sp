* hoasmix LO chains against a forced divide by two

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc

* supply dip of about 90 mV for 100 ps at 8 ns
idip vdd 0 pulse(0 40m 8n 20p 20p 100p 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.hp) v(xdut.hm) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)
* every other LO cycle dropped for the first 2 ns
alterparam rf_emf = 0
alterparam lo_skip_until = 2n
reset
tran 1p 20n
wrdata window_divide.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)

* turn-on level at the hold common mode of the counted span, as in the trim_window bench
let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
meas tran hold_level avg hold_cm from=18n to=20n
alter vreplica_source dc = $&hold_level
dc vreplica_gate 0.2 1.2 0.004
let replica_current = -i(vreplica_drain)
meas dc von find v(replica_gate) when replica_current=1.54e-6
echo "von = $&von" > von_divide.txt
.endc

.end
