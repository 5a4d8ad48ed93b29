* hoasmix supply power with the LO running

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

* step from the truncation error, 5 ps at most
.options trtol=2

.control
save i(vsupply) v(supply_source)
tran 1p 80n 0 5p

* average over the last 16 LO periods, and over the same span 15 ns earlier
let supply_power = -i(vsupply)*v(supply_source)
meas tran power_level avg supply_power from=78.008711n to=80n
meas tran power_earlier avg supply_power from=63.008711n to=65n
let supply_mw = power_level*1000
let supply_settle_pct = 100*(power_level - power_earlier)/power_earlier
echo "supply_mw = $&supply_mw"
echo "supply_settle_pct = $&supply_settle_pct"
.endc

.end
