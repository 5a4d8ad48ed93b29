* hoasmix start-up from a supply ramp

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

.control
save v(ifp) v(ifm) v(vdd)
alterparam supply_start = 0
alterparam supply_ramp = 20n
reset
tran 2p 300n

* final IF common mode over the last 20 ns
let if_common = (v(ifp) + v(ifm))/2
meas tran final_level avg if_common from=280n to=300n
let settle_error = abs(if_common - final_level)
meas tran last_excursion when settle_error=0.005 cross=last

* time from the supply at 90 %
let supply_final = v(vdd)[length(v(vdd)) - 1]
let supply_90 = 0.9*supply_final
meas tran supply_up when v(vdd)=$&supply_90 rise=1
let settle_ns = (last_excursion - supply_up)*1e9
echo "settle_ns = $&settle_ns"
.endc

.end
