* hoasmix model hold node and follower
.include $HEADER
.include $NETLIST
.include params.inc
.options method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias

* switch core with every gate bus held low, drivers off
vgates_off gates_off 0 0
xcore 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd gates_off gates_off gates_off gates_off rfp rfm hp hm vdd 0 mixer_core
xgates nstarve hp hm gates_off gates_off gates_off gates_off vdd 0 level1 gate_bias

* hold capacitors and followers as in spice/hoasmix.spice
xholdp hp 0 cap_cmim w=8.2u l=8.2u m=1
xholdm hm 0 cap_cmim w=8.2u l=8.2u m=1
xfollowp hp ifp ifp pbias vdd 0 follower
xfollowm hm ifm ifm pbias vdd 0 follower
cifp ifp 0 2p
cifm ifm 0 2p

* drive one hold node at the hold level
vhp hp 0 dc {hold_level} ac 1
vhm hm 0 dc {hold_level}

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
let hold_y_re = real(-i(vhp))
let hold_y_im = imag(-i(vhp))
let follower_re = real(v(ifp))
let follower_im = imag(v(ifp))
wrdata hold_ac.txt hold_y_re hold_y_im follower_re follower_im
.endc
.end
