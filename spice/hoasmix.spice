* hoasmix top level

* Drain coils, one centre-tapped coil per gate pair with its tap at vdd. Each half is
* 4.4 nH with 27.8 ohm in series (Q 8 at 8.035 GHz) and 10 fF of self-capacitance at its
* drain end. No mutual coupling between the halves is modelled. The tanks resonate near
* 8 GHz with the slow-corner capacitors, where the drive is weakest.
.subckt drain_coils o1p o2p o1m o2m vdd vss
lo1p vdd coil_o1p 4.4n
ro1p coil_o1p o1p 27.8
co1p o1p vss 10f
lo1m vdd coil_o1m 4.4n
ro1m coil_o1m o1m 27.8
co1m o1m vss 10f
lo2p vdd coil_o2p 4.4n
ro2p coil_o2p o2p 27.8
co2p o2p vss 10f
lo2m vdd coil_o2m 4.4n
ro2m coil_o2m o2m 27.8
co2m o2m vss 10f
.ends drain_coils

.subckt hoasmix vdd vss rfp rfm lop lom ifp ifm iref trim1 trim0

* LO buffers; la follows lop, lb follows lom
xbufa lom la vdd vss lo_buffer
xbufb lop lb vdd vss lo_buffer

* delay stages, direct path from the opposite phase
xdelayp la lb d1p d2p trim1 trim0 nstarve vdd vss delay_stage
xdelaym lb la d1m d2m trim1 trim0 nstarve vdd vss delay_stage

* tuned drivers and switches, driver input levels and window interpolation
xcore d1p d2p d1m d2m b1p b2p b1m b2m ntail o1p o2p o1m o2m g1p g2p g1m g2m rfp rfm hp hm vdd vss mixer_core
xdrivers pbias la lb b1p b2p b1m b2m vdd vss driver_bias

* driver tail current from the gate bus amplitude
xamplitude g1p g2p g1m g2m level1 pbias nstarve ntail vdd vss amplitude_loop

* gate bus levels and the hold common-mode loop
xgates nstarve hp hm g1p g2p g1m g2m vdd vss level1 gate_bias
xhold hp hm vcm pbias nstarve vdd vss hold_loop

* drain coils
xcoils o1p o2p o1m o2m vdd vss drain_coils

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

* estimated wire between the schematic cells and the drawn core
cwire_la la vss 10f
cwire_lb lb vss 10f
cwire_d1p d1p vss 5f
cwire_d2p d2p vss 5f
cwire_d1m d1m vss 5f
cwire_d2m d2m vss 5f
cwire_b1p b1p vss 5f
cwire_b2p b2p vss 5f
cwire_b1m b1m vss 5f
cwire_b2m b2m vss 5f
cwire_o1p o1p vss 5f
cwire_o2p o2p vss 5f
cwire_o1m o1m vss 5f
cwire_o2m o2m vss 5f
cwire_g1p g1p vss 5f
cwire_g2p g2p vss 5f
cwire_g1m g1m vss 5f
cwire_g2m g2m vss 5f
cwire_rfp rfp vss 20f
cwire_rfm rfm vss 20f
cwire_hp hp vss 10f
cwire_hm hm vss 10f

.ends hoasmix
