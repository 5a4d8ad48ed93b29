* hoasmix window levels for the noise estimate

* Run by the noise bench in its run folder, with ROOT, SIGNOFF_HEADER and
* SIGNOFF_NETLIST set; ngspice expands them in the include paths.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc
.param rf_emf = 0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.hp) v(xdut.hm) v(xdut.vcm) v(vdd) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(replica_gate) i(vreplica_drain)

* run the LO alone
tran 1p 30n
wrdata window_noise.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)

* settled levels over the last four LO periods
let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
meas tran hold_level avg hold_cm from=29.5n to=30n
meas tran vcm_level avg v(xdut.vcm) from=29.5n to=30n
meas tran g1p_top max v(xdut.g1p) from=29.5n to=30n
meas tran g2p_top max v(xdut.g2p) from=29.5n to=30n

* hand the levels to the noise deck
echo ".param hold_level = $&hold_level" > noise_levels.inc
echo ".param vcm_level = $&vcm_level" >> noise_levels.inc
echo ".param g1p_top = $&g1p_top" >> noise_levels.inc
echo ".param g2p_top = $&g2p_top" >> noise_levels.inc

* turn-on level at the settled hold common mode, as in the conversion bench
alter vreplica_source dc = $&hold_level
dc vreplica_gate 0.2 1.2 0.004
let replica_current = -i(vreplica_drain)
meas dc von find v(replica_gate) when replica_current=1.54e-6
echo "von = $&von" > von_noise.txt
.endc

.end
