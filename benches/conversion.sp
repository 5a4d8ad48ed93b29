* hoasmix conversion gain at zero IF

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc

* trapezoidal rule at a 2 ps step
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm) v(xdut.vcm) v(vdd) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m)
+ v(xdut.xhold.ctl) v(xdut.xamplitude.actl)

* Small signal, phase 0 until the loops settle at 90 ns, then phase 90. Each phase is read
* at the end of its segment, and again 15 ns earlier to show that it has settled.
alterparam rf_phase_step = 90
alterparam rf_step_at = 90n
alterparam rf_step_every = 40n
reset
tran 2p 130n
wrdata conv_ss.txt v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm)

* keep the gates of the last segment for the window
wrdata window_conv.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)
let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
meas tran hold_level avg hold_cm from=129n to=130n
meas tran vcm_level avg v(xdut.vcm) from=129n to=130n
let hold_offset_mv = 1000*(vcm_level - hold_level)
echo "vcm_v = $&vcm_level"
echo "hold_offset_mv = $&hold_offset_mv"

* control levels of the two loops, and the ripple of the amplitude loop
meas tran hold_ctl avg v(xdut.xhold.ctl) from=129n to=130n
meas tran amplitude_ctl avg v(xdut.xamplitude.actl) from=129n to=130n
meas tran amplitude_ctl_pp pp v(xdut.xamplitude.actl) from=125n to=130n
let amplitude_ripple_mv = 1000*amplitude_ctl_pp
echo "hold_ctl_v = $&hold_ctl"
echo "amplitude_ctl_v = $&amplitude_ctl"
echo "amplitude_ripple_mv = $&amplitude_ripple_mv"
alter vreplica_source dc = $&hold_level
dc vreplica_gate 0.2 1.2 0.004
let replica_current = -i(vreplica_drain)
meas dc von find v(replica_gate) when replica_current=1.54e-6
echo "von = $&von" > von_conv.txt

* Large signal, phase 0 until 90 ns, then 45, 90 and 135, one every 50 ns. The phase turns
* over 10 ns, because a faster step rings the hold loop at -6 dBm.
alterparam rf_dbm = -6
alterparam rf_phase_step = 45
alterparam rf_step_every = 50n
alterparam rf_step_ramp = 10n
reset
tran 2p 240n
wrdata conv_ls.txt v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm)
.endc

.end
