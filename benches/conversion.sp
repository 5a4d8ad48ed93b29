* hoasmix conversion gain at zero IF

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm) v(xdut.vcm) v(vdd) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m)
+ v(xdut.xhold.ctl) v(xdut.xamplitude.actl)

* small signal, two phases
foreach phase 0 90
  alterparam rf_phase = $phase
  reset
  tran 1p 30n
  wrdata conv_ss_p{$phase}.txt v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm)
end

* keep the gates of the last run for the window
wrdata window_conv.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)
let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
meas tran hold_level avg hold_cm from=29n to=30n
meas tran vcm_level avg v(xdut.vcm) from=29n to=30n
let hold_offset_mv = 1000*(vcm_level - hold_level)
echo "vcm_v = $&vcm_level"
echo "hold_offset_mv = $&hold_offset_mv"

* control levels of the two loops, and the ripple of the amplitude loop
meas tran hold_ctl avg v(xdut.xhold.ctl) from=29n to=30n
meas tran amplitude_ctl avg v(xdut.xamplitude.actl) from=29n to=30n
meas tran amplitude_ctl_pp pp v(xdut.xamplitude.actl) from=25n to=30n
let amplitude_ripple_mv = 1000*amplitude_ctl_pp
echo "hold_ctl_v = $&hold_ctl"
echo "amplitude_ctl_v = $&amplitude_ctl"
echo "amplitude_ripple_mv = $&amplitude_ripple_mv"
alter vreplica_source dc = $&hold_level
dc vreplica_gate 0.2 1.2 0.004
let replica_current = -i(vreplica_drain)
meas dc von find v(replica_gate) when replica_current=1.54e-6
echo "von = $&von" > von_conv.txt

* large signal, four phases
alterparam rf_dbm = -6
foreach phase 0 45 90 135
  alterparam rf_phase = $phase
  reset
  tran 1p 30n
  wrdata conv_ls_p{$phase}.txt v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm)
end
.endc

.end
