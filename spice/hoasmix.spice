* hoasmix top level

.subckt hoasmix vdd vss rfp rfm lop lom ifp ifm iref trim1 trim0

* LO buffers, inverting, so lom feeds the P phase; each holds its output opposite to the other
xbufp lom lo_p lo_m vdd vss lo_buffer
xbufm lop lo_m lo_p vdd vss lo_buffer

* window delay stages
xdelayp lo_p d1p d2p trim1 trim0 nstarve vdd vss delay_stage
xdelaym lo_m d1m d2m trim1 trim0 nstarve vdd vss delay_stage

* switch core
xcore d1p d2p d1m d2m rfp rfm hp hm vdd vss mixer_core

* hold capacitors, 0.3 pF each
xholdp hp vss cap_cmim w=14.1u l=14.1u m=1
xholdm hm vss cap_cmim w=14.1u l=14.1u m=1

* IF followers
xfollowp hp ifp ifp pbias vdd vss follower
xfollowm hm ifm ifm pbias vdd vss follower

* bias, common mode and RF terminations
xbias iref nstarve pbias vcm rfp rfm vdd vss bias

* supply decoupling, about 22 pF, and a damped 22 pF branch
* The bond wire and the bare decoupling ring near 1 GHz for tens of ns, which pulls the
* LO buffers into dividing by two, so about 6 ohm in series damps the second branch.
xdecap vdd vss cap_cmim w=60u l=60u m=4
xdamp vdd damp cap_cmim w=60u l=60u m=4
xdamp_r damp vss vss rppd w=20u l=0.2u b=0 m=1

* estimated wire loads
cwire_lop lo_p vss 10f
cwire_lom lo_m vss 10f
cwire_d1p d1p vss 5f
cwire_d2p d2p vss 5f
cwire_d1m d1m vss 5f
cwire_d2m d2m vss 5f
cwire_rfp rfp vss 20f
cwire_rfm rfm vss 20f
cwire_hp hp vss 10f
cwire_hm hm vss 10f

.ends hoasmix
