* hoasmix supply power with the LO running

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

.control
save i(vsupply) v(supply_source)
tran 1p 6n

* average over the last 16 LO periods
let supply_power = -i(vsupply)*v(supply_source)
meas tran power_level avg supply_power from=4.008711n to=6n
let supply_mw = power_level*1000
echo "supply_mw = $&supply_mw"
.endc

.end
