* hoasmix start-up from a supply ramp

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(vdd) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m)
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

* keep the gates for the window count at the end
wrdata window_startup.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)
.endc

.end
