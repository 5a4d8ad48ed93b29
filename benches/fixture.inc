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

* RF generator and balun
vrf rf_source 0 dc 0 sin(0 {rf_emf} {rf_freq} 0 0 {rf_phase})
rrf rf_source rf_gen 50
xrfbalun rf_gen rfp rfm rf_balun

* matched reference copy for the available voltage
vreference ref_source 0 dc 0 sin(0 {rf_emf} {rf_freq} 0 0 {rf_phase})
rreference_source ref_source ref_gen 50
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
