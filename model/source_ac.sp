* hoasmix model RF source and middle node
.include $HEADER
.include $NETLIST
.include params.inc
.include $ROOT/benches/rf_balun.inc
.options method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias

* RF generator and balun, and the matched reference
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_gen 50
xrfbalun rf_gen rfp rfm rf_balun
vreference ref_source 0 dc 0 ac 1
rreference_source ref_source ref_gen 50
xrefbalun ref_gen refp refm rf_balun
rreference_load refp refm 100
rreference_ground refm 0 1meg

* switch core, G1 buses low, G2 buses at the level of the text below, holds clamped
vg1 g1_bus 0 0
vg2 g2_bus 0 0
xcore 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd g1_bus g2_bus g1_bus g2_bus rfp rfm hp hm vdd 0 mixer_core
vhp hp 0 {hold_level}
vhm hm 0 {hold_level}
cwire_rfp rfp 0 20f
cwire_rfm rfm 0 20f

* test currents across the pins and into the middle node of path A
itest rfm rfp dc 0 ac 0
imid 0 xcore.mida dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* pin voltage over the reference and reference over the generator EMF, every gate low
ac lin 1 $RF_FREQ $RF_FREQ
let h_re = real((v(rfp) - v(rfm))/(v(refp) - v(refm)))
let h_im = imag((v(rfp) - v(rfm))/(v(refp) - v(refm)))
let r_re = real(v(refp) - v(refm))
let r_im = imag(v(refp) - v(refm))
echo "h_re = $&h_re" > source_ac.txt
echo "h_im = $&h_im" >> source_ac.txt
echo "r_re = $&r_re" >> source_ac.txt
echo "r_im = $&r_im" >> source_ac.txt

* source impedance across the pins, generator quiet
alter vrf ac = 0
alter itest ac = 1
ac lin 1 $RF_FREQ $RF_FREQ
let z_re = real(v(rfp) - v(rfm))
let z_im = imag(v(rfp) - v(rfm))
echo "z_re = $&z_re" >> source_ac.txt
echo "z_im = $&z_im" >> source_ac.txt

* middle node with G2 on and G1 off, as before a window opens
alter itest ac = 0
alter imid ac = 1
alter vg2 dc = $G2_LEVEL
ac lin 1 $RF_FREQ $RF_FREQ
let mid_y = 1/v(xcore.mida)
let mid_y_re = real(mid_y)
let mid_y_im = imag(mid_y)
echo "mid_y_re = $&mid_y_re" >> source_ac.txt
echo "mid_y_im = $&mid_y_im" >> source_ac.txt
.endc
.end
