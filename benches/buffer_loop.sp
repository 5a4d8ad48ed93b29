* LO buffer self-bias loop stability

.options method=gear reltol=1e-4
.include $ROOT/benches/lo_balun.inc

* supply
vsupply vdd 0 {vdd}

* LO generator at rest and balun
vlo lo_source 0 0
rlo lo_source lo_gen 50
xlobalun lo_gen lop lom lo_balun

* M phase, the cell itself, with the two delay stage inputs as its load
xbuffer_m lom outm vdd 0 lo_buffer
cwire_m outm 0 10f
xload_mn load_m outm 0 0 sg13_lv_nmos w=6.9u l=0.13u ng=2 m=1 as=2.346p ad=1.173p ps=15.16u pd=7.58u
xload_mp load_m outm vdd vdd sg13_lv_pmos w=15.18u l=0.13u ng=4 m=1 as=3.87p ad=2.58p ps=26.3u pd=17.54u

* P phase, a copy of cells/lo_buffer.sch with its self-bias loop opened at the gate.
* The loop sits inside the cell, so the copy must be kept equal to the schematic.
xopen_rtop vdd lop 0 rhigh w=0.5e-6 l=12e-6 m=1 b=0
xopen_rbottom lop 0 0 rhigh w=0.5e-6 l=12e-6 m=1 b=0
xopen_cin lop open_return cap_cmim w=14.1e-6 l=14.1e-6 m=1
xopen_rfb outp open_return 0 rhigh w=0.5e-6 l=6e-6 m=1 b=0
xopen_mp outp open_gate vdd vdd sg13_lv_pmos w=10.12u l=0.13u ng=2 m=1 as=3.4408p ad=1.7204p ps=21.6u pd=10.8u
xopen_mn outp open_gate 0 0 sg13_lv_nmos w=4.6u l=0.13u ng=2 m=1 as=1.564p ad=0.782p ps=10.56u pd=5.28u
cwire_p outp 0 10f
xload_pn load_p outp 0 0 sg13_lv_nmos w=6.9u l=0.13u ng=2 m=1 as=2.346p ad=1.173p ps=15.16u pd=7.58u
xload_pp load_p outp vdd vdd sg13_lv_pmos w=15.18u l=0.13u ng=4 m=1 as=3.87p ad=2.58p ps=26.3u pd=17.54u

* Probes in the break, zero at dc, so the operating point is that of the closed cell.
* A voltage and a current injection give the exact loop gain of a bilateral loop.
vprobe open_gate open_return dc 0 ac 0
iprobe 0 open_gate dc 0 ac 0

.control
save v(outp) v(outm) v(open_gate) v(open_return) v(xbuffer_m.gate) i(vprobe)

* check the copy against the cell at the operating point
op
let copy_error_mv = 1e3*abs(v(open_gate) - v(xbuffer_m.gate))
echo "copy_bias_error_mv = $&copy_error_mv"

* voltage injection
alter vprobe ac = 1
ac dec 40 10k 100g
let voltage_ratio = -v(open_return)/v(open_gate)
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
.endc

.end
