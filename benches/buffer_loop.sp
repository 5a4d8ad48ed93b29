* LO buffer self-bias loop stability

.options method=gear reltol=1e-4
.include $ROOT/benches/lo_balun.inc

* supply
vsupply vdd 0 {vdd}

* LO generator at rest and balun
vlo lo_source 0 0
rlo lo_source lo_gen 50
xlobalun lo_gen lop lom lo_balun

* M phase, the cell itself, with the delay stage load
xbuffer_m lom outm outp vdd 0 lo_buffer
cwire_m outm 0 40f
xload_mn load_m outm 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload_mp load_m outm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* P phase, a copy of cells/lo_buffer.sch with each self-bias loop opened at its gate.
* The loop sits inside the cell, so the copy must be kept equal to the schematic.
xopen_r1 lop open_ac_ground 0 rppd w=8e-6 l=1.27e-6 m=1 b=0
xopen_c1 open_ac_ground 0 cap_cmim w=50e-6 l=50e-6 m=1
xopen_r2 open_ac_ground 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
xopen_c2 lop open_return1 cap_cmim w=30e-6 l=30e-6 m=1
xopen_r3 open_stage1 open_return1 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xopen_m2 open_stage1 open_gate1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=10 m=1 as=5.28p ad=4.56p ps=33.2u pd=27.8u
xopen_m1 open_stage1 open_gate1 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xopen_c3 open_stage1 open_return2 cap_cmim w=14e-6 l=14e-6 m=1
xopen_r4 open_stage2 open_return2 0 rppd w=0.5e-6 l=20e-6 m=1 b=0
xopen_m4 open_stage2 open_gate2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5 m=1 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xopen_m3 open_stage2 open_gate2 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xopen_m6 open_stage3 open_stage2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5 m=1 as=2.64p ad=2.64p ps=16.6u pd=16.6u
xopen_m5 open_stage3 open_stage2 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xopen_m8 open_stage4 open_stage3 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=8 m=1 as=4.778p ad=3.99p ps=29.89u pd=24.04u
xopen_m7 open_stage4 open_stage3 0 0 sg13_lv_nmos w=9u l=0.13u ng=4 m=1 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xopen_m10 outp open_stage4 vdd vdd sg13_lv_pmos w=37u l=0.13u ng=15 m=1 as=7.4p ad=7.4p ps=45.47u pd=45.47u
xopen_m9 outp open_stage4 0 0 sg13_lv_nmos w=16u l=0.13u ng=6 m=1 as=3.84p ad=3.04p ps=24.21u pd=18.28u
xopen_mkp outp outm vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 m=1 as=1.53p ad=1.26p ps=12.2u pd=5.06u
xopen_mkn outp outm 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.56p ps=9.36u pd=2.56u
cwire_p outp 0 40f
xload_pn load_p outp 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload_pp load_p outp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Probes in each break, zero at dc, so the operating point is that of the closed cell.
* A voltage and a current injection give the exact loop gain of a bilateral loop.
vprobe1 open_gate1 open_return1 dc 0 ac 0
iprobe1 0 open_gate1 dc 0 ac 0
vprobe2 open_gate2 open_return2 dc 0 ac 0
iprobe2 0 open_gate2 dc 0 ac 0

.control
save v(open_stage1) v(open_stage2) v(xbuffer_m.stage1) v(xbuffer_m.stage2)
+ v(open_gate1) v(open_return1) i(vprobe1) v(open_gate2) v(open_return2) i(vprobe2)

* check the copy against the cell at the operating point
op
let copy_error_mv = 1e3*(abs(v(open_stage1) - v(xbuffer_m.stage1)) + abs(v(open_stage2) - v(xbuffer_m.stage2)))
echo "copy_bias_error_mv = $&copy_error_mv"

* loop around stage 1, voltage injection
alter vprobe1 ac = 1
ac dec 40 100k 100g
let voltage_ratio1 = -v(open_return1)/v(open_gate1)
set voltage_plot1 = $curplot

* loop around stage 1, current injection
alter vprobe1 ac = 0
alter iprobe1 ac = 1
ac dec 40 100k 100g
let current_ratio1 = i(vprobe1)/(1 - i(vprobe1))
let loop1 = ({$voltage_plot1}.voltage_ratio1*current_ratio1 - 1)/({$voltage_plot1}.voltage_ratio1 + current_ratio1 + 2)
let loop1_db = db(loop1)
let margin1 = 180 + 180/pi*cph(loop1)
meas ac unity1_hz when loop1_db=0 fall=1
meas ac margin1_deg find margin1 when loop1_db=0 fall=1
let loop1_dc_db = loop1_db[0]
echo "loop_dc_db = $&loop1_dc_db"
echo "pm_deg = $&margin1_deg"
alter iprobe1 ac = 0

* loop around stage 2, voltage injection
alter vprobe2 ac = 1
ac dec 40 100k 100g
let voltage_ratio2 = -v(open_return2)/v(open_gate2)
set voltage_plot2 = $curplot

* loop around stage 2, current injection
alter vprobe2 ac = 0
alter iprobe2 ac = 1
ac dec 40 100k 100g
let current_ratio2 = i(vprobe2)/(1 - i(vprobe2))
let loop2 = ({$voltage_plot2}.voltage_ratio2*current_ratio2 - 1)/({$voltage_plot2}.voltage_ratio2 + current_ratio2 + 2)
let loop2_db = db(loop2)
let margin2 = 180 + 180/pi*cph(loop2)
meas ac unity2_hz when loop2_db=0 fall=1
meas ac margin2_deg find margin2 when loop2_db=0 fall=1
let loop2_dc_db = loop2_db[0]
echo "loop_dc_db = $&loop2_dc_db"
echo "pm_deg = $&margin2_deg"
.endc

.end
