* hoasmix model kernel of the series pairs
.include $HEADER
.include $NETLIST
.include $ROOT/benches/levels.inc
.include $ROOT/benches/trim.inc
.include $ROOT/benches/lo_balun.inc
.include $ROOT/benches/rf_balun.inc
.include schedule.inc
.options method=gear reltol=1e-4

* Supply the cells directly, because the decoupling of the top level is not here and the
* bond wire alone would let the LO path's supply ring.
vsupply vdd 0 {vdd}

* reference and trim as on every bench
ireference vdd iref 50u
rreference vdd iref 1meg
vtrim1 trim1_source 0 {trim1_level*vdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {trim0_level*vdd}
rtrim0 trim0_source trim0 1k

* LO generator and balun
vlo lo_source 0 dc 0 sin(0 {lo_emf} {lo_freq} 0 0 0)
rlo lo_source lo_gen 50
xlobalun lo_gen lop lom lo_balun

* LO path, drivers and switch core as in spice/hoasmix.spice, with its wire estimates
.include $ROOT/spice/hoasmix.spice
xbufa lom la vdd 0 lo_buffer
xbufb lop lb vdd 0 lo_buffer
xdelayp la lb d1p d2p trim1 trim0 nstarve vdd 0 delay_stage
xdelaym lb la d1m d2m trim1 trim0 nstarve vdd 0 delay_stage
xcore d1p d2p d1m d2m b1p b2p b1m b2m ntail o1p o2p o1m o2m g1p g2p g1m g2m rfp rfm hp hm vdd 0 mixer_core
xdrivers pbias la lb b1p b2p b1m b2m vdd 0 driver_bias
xamplitude g1p g2p g1m g2m level1 pbias nstarve ntail vdd 0 amplitude_loop
xcoils o1p o2p o1m o2m vdd 0 drain_coils
cwire_la la 0 10f
cwire_lb lb 0 10f
cwire_d1p d1p 0 5f
cwire_d2p d2p 0 5f
cwire_d1m d1m 0 5f
cwire_d2m d2m 0 5f
cwire_b1p b1p 0 5f
cwire_b2p b2p 0 5f
cwire_b1m b1m 0 5f
cwire_b2m b2m 0 5f
cwire_o1p o1p 0 5f
cwire_o2p o2p 0 5f
cwire_o1m o1m 0 5f
cwire_o2m o2m 0 5f
cwire_g1p g1p 0 5f
cwire_g2p g2p 0 5f
cwire_g1m g1m 0 5f
cwire_g2m g2m 0 5f

* The gate levels follow the replica at the hold level, where the hold common mode stays.
xgates nstarve hold_ref hold_ref g1p g2p g1m g2m vdd 0 level1 gate_bias
vhold_ref hold_ref 0 {hold_level}

* bias with the RF terminations on the pins
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias
cwire_rfp rfp 0 20f
cwire_rfm rfm 0 20f

* RF generator behind 50 ohm and the bench balun, its amplitude and phase stepped by
* schedule.inc. The hold nodes are clamped at the hold level plus their steps, and the
* zero-volt sources read the core's current into them.
bgenerator rf_source 0 v = v(sin_rf)*sin(2*pi*{rf_freq}*time) + v(cos_rf)*cos(2*pi*{rf_freq}*time)
rgenerator rf_source rf_gen 50
xrfbalun rf_gen rfp rfm rf_balun
vhp hp hp_clamp 0
vhm hm hm_clamp 0
bhp hp_clamp 0 v = {hold_level} + v(step_hp)
bhm hm_clamp 0 v = {hold_level} + v(step_hm)

.control
set wr_singlescale
set wr_vecnames
save i(vhp) i(vhm) v(g1p) v(g2p) v(g1m) v(g2m)
tran $TRAN
wrdata kernel.txt i(vhp) i(vhm) v(g1p) v(g2p) v(g1m) v(g2m)
.endc
.end
