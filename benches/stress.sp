* hoasmix device voltage stress

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

.control
set wr_singlescale
set wr_vecnames

* expanded netlist, which names the four nodes of every device
listing e > stress_netlist.txt

* LO and -6 dBm RF, every node kept over the last 0.6 ns only
alterparam rf_dbm = -6
reset
tran 1p 10n 9.4n
wrdata stress.txt allv
.endc

.end
