* gate bias servo loop stability

.options method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias

* hold common mode, set per run
vhold hold 0 0.03

* the cell itself, for the operating point check
xcell nstarve hold hold g1p g2p g1m g2m vdd 0 level1 gate_bias

* A copy of cells/gate_bias.sch with the servo loop opened at the sink gate.
* The loop sits inside the cell, so the copy must be kept equal to the schematic.
xopen_mrn open_mirror nstarve 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mrd open_mirror open_mirror vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=1 m=1 as=2.992p ad=2.992p ps=18.28u pd=18.28u
xopen_mrs open_level2 open_mirror vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=2 m=1 as=3.264p ad=1.632p ps=20.56u pd=10.28u
xopen_roff open_level2 open_level1 0 rppd w=4e-6 l=16.8e-6 m=1 b=0
xopen_mrep open_level1 open_level1 open_source 0 sg13_lv_nmos w=12u l=0.13u ng=6 m=1 as=2.38p ad=2.04p ps=17.36u pd=16.32u
xopen_cl1 open_level1 0 cap_cmim w=8e-6 l=8e-6 m=1
xopen_cl2 open_level2 0 cap_cmim w=8e-6 l=8e-6 m=1
xopen_mtl open_tail open_mirror vdd vdd sg13_lv_pmos w=8.8u l=0.5u ng=1 m=1 as=2.992p ad=2.992p ps=18.28u pd=18.28u
xopen_mis open_sense open_source open_tail vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mip open_drive hold open_tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mim open_drive hold open_tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mld open_sense open_sense 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xopen_mlo open_drive open_sense 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xopen_msk open_source open_gate 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xopen_cd open_drive 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1
xopen_cs open_source 0 cap_cmim w=8e-6 l=8e-6 m=1
xopen_rs open_source 0 0 rppd w=1e-6 l=30e-6 m=1 b=0
xopen_rbg1p open_level2 open_g1p 0 rhigh w=0.5e-6 l=6e-6 m=1 b=0
xopen_rbg2p open_level2 open_g2p 0 rhigh w=0.5e-6 l=6e-6 m=1 b=0
xopen_rbg1m open_level2 open_g1m 0 rhigh w=0.5e-6 l=6e-6 m=1 b=0
xopen_rbg2m open_level2 open_g2m 0 rhigh w=0.5e-6 l=6e-6 m=1 b=0

* probes in the break, zero at dc
vprobe open_gate open_drive dc 0 ac 0
iprobe 0 open_gate dc 0 ac 0

.control
save v(open_source) v(xcell.source) v(open_drive) v(open_gate) i(vprobe)

foreach level 0.03 0.2
  alter vhold dc = $level

  * check the copy against the cell at the operating point
  op
  let copy_error_mv = 1e3*abs(v(open_source) - v(xcell.source))
  let servo_error_mv = 1e3*(v(open_source) - $level)
  echo "copy_bias_error_mv = $&copy_error_mv"
  echo "servo_error_mv = $&servo_error_mv"

  * voltage injection
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 10k 100g
  let voltage_ratio = -v(open_drive)/v(open_gate)
  set voltage_plot = $curplot

  * current injection
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 10k 100g
  let current_ratio = i(vprobe)/(1 - i(vprobe))
  let loop = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let margin = 180 + 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac margin_deg find margin when loop_db=0 fall=1
  let loop_dc_db = loop_db[0]
  let unity_mhz = unity_hz/1e6
  echo "loop_dc_db = $&loop_dc_db"
  echo "unity_mhz = $&unity_mhz"
  echo "pm_deg = $&margin_deg"
  alter iprobe ac = 0
end
.endc

.end
