* hoasmix top level

.subckt hoasmix vdd vss rfp rfm lop lom ifp ifm iref trim1 trim0

* LO buffers; la follows lop, lb follows lom
xbufa lom la vdd vss lo_buffer
xbufb lop lb vdd vss lo_buffer

* window delay stages, direct path from the opposite phase
xdelayp la lb d1p d2p trim1 trim0 nstarve vdd vss delay_stage
xdelaym lb la d1m d2m trim1 trim0 nstarve vdd vss delay_stage

* switch core and its gate bus levels
xcore d1p d2p d1m d2m g1p g2p g1m g2m rfp rfm hp hm vdd vss mixer_core
xgates nstarve hp hm g1p g2p g1m g2m vdd vss gate_bias

* hold capacitors, 0.1 pF each
xholdp hp vss cap_cmim w=8.2u l=8.2u m=1
xholdm hm vss cap_cmim w=8.2u l=8.2u m=1

* IF followers
xfollowp hp ifp ifp pbias vdd vss follower
xfollowm hm ifm ifm pbias vdd vss follower

* bias, common mode and RF terminations
xbias iref nstarve pbias vcm rfp rfm vdd vss bias

* supply decoupling, about 22 pF, and a damped 22 pF branch
* The bond wire and the bare decoupling ring near 1 GHz, so about 6 ohm in series
* damps the second branch.
xdecap vdd vss cap_cmim w=60u l=60u m=4
xdamp vdd damp cap_cmim w=60u l=60u m=4
xdamp_r damp vss vss rppd w=20u l=0.2u b=0 m=1

* estimated wire loads
cwire_la la vss 10f
cwire_lb lb vss 10f
cwire_d1p d1p vss 5f
cwire_d2p d2p vss 5f
cwire_d1m d1m vss 5f
cwire_d2m d2m vss 5f
cwire_rfp rfp vss 20f
cwire_rfm rfm vss 20f
cwire_hp hp vss 10f
cwire_hm hm vss 10f

.ends hoasmix
