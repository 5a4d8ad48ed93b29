* hoasmix bench fixture

* supply through the bond wire
vsupply supply_source 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
lsupply supply_source supply_wire 1n
rsupply supply_wire vdd 0.1

* reference current with 1 Mohm beside it
ireference vdd iref 50u
rreference vdd iref 1meg

* trim pins through 1 kohm
vtrim1 trim1_source 0 {trim1_level*vdd}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 {trim0_level*vdd}
rtrim0 trim0_source trim0 1k

* LO generator and balun, every other cycle dropped until lo_skip_until
vlo lo_source 0 dc 0 sin(0 {lo_emf} {lo_freq} 0 0 0)
blo lo_drive 0 v = v(lo_source) * (time > {lo_skip_until} ? 1 : (sin(3.14159265*{lo_freq}*time) > 0 ? 1 : 0))
rlo lo_drive lo_gen 50
xlobalun lo_gen lop lom lo_balun

* RF phase, up to three steps of rf_phase_step from rf_step_at, one every rf_step_every
vrf_phase rf_phase_deg 0 pwl(0 {rf_phase} {rf_step_at} {rf_phase}
+ {rf_step_at+rf_step_ramp} {rf_phase+rf_phase_step} {rf_step_at+rf_step_every} {rf_phase+rf_phase_step}
+ {rf_step_at+rf_step_every+rf_step_ramp} {rf_phase+2*rf_phase_step}
+ {rf_step_at+2*rf_step_every} {rf_phase+2*rf_phase_step}
+ {rf_step_at+2*rf_step_every+rf_step_ramp} {rf_phase+3*rf_phase_step})

* RF off from rf_off_at
vrf_on rf_on 0 pwl(0 1 {rf_off_at} 1 {rf_off_at+rf_step_ramp} 0)

* RF generator and balun
brf rf_source 0 v = {rf_emf}*v(rf_on)*sin(6.283185307*{rf_freq}*time + 0.01745329252*v(rf_phase_deg))
rrf rf_source rf_gen 50
xrfbalun rf_gen rfp rfm rf_balun

* matched reference copy for the available voltage
rreference_source rf_source ref_gen 50
xrefbalun ref_gen refp refm rf_balun
rreference_load refp refm 100
rreference_ground refm 0 1meg

* device and IF loads
xdut vdd 0 rfp rfm lop lom ifp ifm iref trim1 trim0 hoasmix
cifp ifp 0 2p
cifm ifm 0 2p

* Suggest the hold common mode for the operating point, where the hold loop sets it. A forced
* level would leave the loop's integrator wound up at the start of every run.
.nodeset v(xdut.hp)={0.14*vdd} v(xdut.hm)={0.14*vdd}
