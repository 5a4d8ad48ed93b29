* hoasmix IF offset with no RF

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

* step from the truncation error, 5 ps at most
.options trtol=2

.control
save v(ifp) v(ifm)
alterparam rf_emf = 0
reset
tran 1p 16n 0 5p

* average over the last 16 LO periods, after the hold difference has settled
let if_difference = v(ifp) - v(ifm)
meas tran offset_level avg if_difference from=14.008711n to=16n
let offset_mv = offset_level*1000
echo "offset_mv = $&offset_mv"
.endc

.end
