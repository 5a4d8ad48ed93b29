* hold common-mode loop stability and settling

.options method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias
xhold hp hm vcm pbias nstarve vdd 0 hold_loop

* Each hold node is its capacitor, the window conductance to vcm and a sink for the
* switch charge. In the transient the sink drops to zero at 400 ns and returns at 800 ns,
* and a 4 fC pulse at 1100 ns lifts both hold nodes by about 30 mV.
* The steps come from their own sources, which are zero at time 0, because an operating
* point after altering the dc value of a pwl source was seen to use the pwl value.
xcaphp hp 0 cap_cmim w=8.2u l=8.2u m=1
xcaphm hm 0 cap_cmim w=8.2u l=8.2u m=1
cwirehp hp 0 10f
cwirehm hm 0 10f
rwindowp hp vcm 25k
rwindowm hm vcm 25k
ineedp hp 0 dc 0
ineedm hm 0 dc 0
idropp 0 hp dc 0 pwl(0 0 400n 0 400.2n 30u 800n 30u 800.2n 0)
idropm 0 hm dc 0 pwl(0 0 400n 0 400.2n 30u 800n 30u 800.2n 0)
ikickp 0 hp dc 0 pwl(0 0 1100n 0 1100.01n 20u 1100.2n 20u 1100.21n 0)
ikickm 0 hm dc 0 pwl(0 0 1100n 0 1100.01n 20u 1100.2n 20u 1100.21n 0)

* A copy of cells/hold_loop.sch with the loop opened between ctl and the source gates.
* The loop closes inside the cell and its pins are fixed, so only a copy can be opened.
xopen_mfp 0 open_hp open_fp open_fp sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mfm 0 open_hm open_fm open_fm sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mfr 0 vcm open_fr open_fr sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mfbp open_fp pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mfbm open_fm pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mfbr open_fr pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mnh open_mirror open_fc open_tailh 0 sg13_lv_nmos w=4u l=2u ng=2 m=1 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xopen_mnv open_ctl open_fr open_tailv 0 sg13_lv_nmos w=4u l=2u ng=2 m=1 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xopen_mnt open_tail open_tref 0 0 sg13_lv_nmos w=12u l=2u ng=3 m=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xopen_mtb open_tref pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mtd open_tref open_tref 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mpd open_mirror open_mirror vdd vdd sg13_lv_pmos w=6u l=0.8u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xopen_mpo open_ctl open_mirror vdd vdd sg13_lv_pmos w=6u l=0.8u ng=2 m=1 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xopen_msp open_srcp open_gate vdd vdd sg13_lv_pmos w=48u l=1.4u ng=5 m=1 as=9.792p ad=9.792p ps=59.64u pd=59.64u
xopen_msm open_srcm open_gate vdd vdd sg13_lv_pmos w=48u l=1.4u ng=5 m=1 as=9.792p ad=9.792p ps=59.64u pd=59.64u
xopen_mcp open_casp 0 open_srcp vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xopen_mcm open_casm 0 open_srcm vdd sg13_lv_pmos w=3u l=0.3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xopen_mxp open_casp open_clamp open_hp 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mxm open_casm open_clamp open_hm 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mxb open_clamp pbias vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xopen_mxd open_clamp open_clamp open_clampl 0 sg13_lv_nmos w=0.2u l=0.26u ng=1 m=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xopen_mxs vcm open_bleed 0 0 sg13_lv_nmos w=16u l=2u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xopen_mlr open_limit open_limit vdd vdd sg13_lv_pmos w=4.8u l=1.4u ng=1 m=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xopen_mls open_limit nstarve 0 0 sg13_lv_nmos w=0.5u l=0.26u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xopen_mlb open_kick pbias vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xopen_mld open_kick open_kick open_limit 0 sg13_lv_nmos w=2u l=0.26u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xopen_mlk vdd open_kick open_ctl 0 sg13_lv_nmos w=1.5u l=0.26u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xopen_mbr open_bleed pbias vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xopen_mbd open_bleed open_bleed 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mbp open_hp open_bleed 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_mbm open_hm open_bleed 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xopen_rap open_fp open_fc 0 rhigh w=0.5e-6 l=10e-6 m=1 b=0
xopen_ram open_fm open_fc 0 rhigh w=0.5e-6 l=10e-6 m=1 b=0
xopen_rdh open_tailh open_tail 0 rhigh w=0.5e-6 l=3e-6 m=1 b=0
xopen_rdv open_tailv open_tail 0 rhigh w=0.5e-6 l=3e-6 m=1 b=0
xopen_rxd open_clampl vcm 0 rppd w=0.5e-6 l=68e-6 m=1 b=0
xopen_cx open_clamp 0 cap_cmim w=10e-6 l=10e-6 m=1

* hold load of the copy
xopen_caphp open_hp 0 cap_cmim w=8.2u l=8.2u m=1
xopen_caphm open_hm 0 cap_cmim w=8.2u l=8.2u m=1
copen_wirehp open_hp 0 10f
copen_wirehm open_hm 0 10f
ropen_windowp open_hp vcm 25k
ropen_windowm open_hm vcm 25k
iopen_needp open_hp 0 0
iopen_needm open_hm 0 0

* probes in the break, zero at dc
vprobe open_gate open_ctl dc 0 ac 0
iprobe 0 open_gate dc 0 ac 0

* The transient starts from discharged hold capacitors, so ctl starts wound up.
.ic v(hp)=0 v(hm)=0

.control
save v(hp) v(hm) v(vcm) v(xhold.ctl) v(open_ctl) v(open_gate) i(vprobe)
let pm_worst = 360

foreach window 25k 10k 2k
  foreach need 0 30u
    alter rwindowp = $window
    alter rwindowm = $window
    alter ropen_windowp = $window
    alter ropen_windowm = $window
    alter ineedp dc = $need
    alter ineedm dc = $need
    alter iopen_needp dc = $need
    alter iopen_needm dc = $need

    * report the case and check the copy against the cell
    op
    let load_us = 1e6/$window
    let need_ua = 1e6*$need
    let copy_bias_error_mv = 1e3*abs(v(open_ctl) - v(xhold.ctl))
    let hold_error_mv = 1e3*((v(hp) + v(hm))/2 - v(vcm))
    let ctl_v = v(xhold.ctl)
    echo "load_us = $&load_us"
    echo "need_ua = $&need_ua"
    echo "copy_bias_error_mv = $&copy_bias_error_mv"
    echo "ctl_v = $&ctl_v"
    echo "hold_error_mv = $&hold_error_mv"

    * voltage injection
    alter vprobe ac = 1
    alter iprobe ac = 0
    ac dec 40 1k 10g
    let voltage_ratio = -v(open_ctl)/v(open_gate)
    set voltage_plot = $curplot

    * current injection
    alter vprobe ac = 0
    alter iprobe ac = 1
    ac dec 40 1k 10g
    let current_ratio = i(vprobe)/(1 - i(vprobe))
    let loop = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
    let loop_db = db(loop)
    let margin = 180 + 180/pi*cph(loop)

    * A failed measure would keep the last case's value, so both start out of range.
    let unity_hz = 0
    let margin_deg = -360
    meas ac unity_hz when loop_db=0 fall=1
    meas ac margin_deg find margin when loop_db=0 fall=1
    let loop_dc_db = loop_db[0]
    let unity_mhz = unity_hz/1e6
    echo "loop_dc_db = $&loop_dc_db"
    echo "unity_mhz = $&unity_mhz"
    echo "pm_deg = $&margin_deg"
    if margin_deg < pm_worst
      let pm_worst = margin_deg
    end
    alter iprobe ac = 0
  end
end

* transient at 100 uS with the sink switched as in the comment above
alter rwindowp = 10k
alter rwindowm = 10k
alter ineedp dc = 30u
alter ineedm dc = 30u
tran 20p 1300n 0 50p
let hold_cm = (v(hp) + v(hm))/2
let start_distance = abs(hold_cm - v(vcm))

* start from discharged holds, judged against vcm
let start_settle_s = 0
meas tran start_peak_v max hold_cm from=0 to=400n
meas tran start_settle_s when start_distance=5m cross=last from=0 to=400n
let start_settle_ns = 1e9*start_settle_s

* sink off, then on again, each judged against its own settled level
meas tran drop_level avg hold_cm from=700n to=800n
meas tran drop_vcm avg v(vcm) from=700n to=800n
let drop_distance = abs(hold_cm - drop_level)
let drop_settle_s = 400n
meas tran drop_settle_s when drop_distance=5m cross=last from=400n to=800n
let drop_settle_ns = 1e9*(drop_settle_s - 400n)
let drop_error_mv = 1e3*(drop_level - drop_vcm)
meas tran step_level avg hold_cm from=1050n to=1100n
meas tran step_low min hold_cm from=800n to=1100n
let step_distance = abs(hold_cm - step_level)
let step_settle_s = 800n
meas tran step_settle_s when step_distance=5m cross=last from=800n to=1100n
let step_settle_ns = 1e9*(step_settle_s - 800n)
let step_dip_mv = 1e3*(step_level - step_low)

* 30 mV common-mode kick
meas tran kick_level avg hold_cm from=1250n to=1300n
meas tran kick_high max hold_cm from=1100n to=1300n
let kick_distance = abs(hold_cm - kick_level)
let kick_settle_s = 1100n
meas tran kick_settle_s when kick_distance=5m cross=last from=1100n to=1300n
let kick_settle_ns = 1e9*(kick_settle_s - 1100n)
let kick_mv = 1e3*(kick_high - kick_level)

echo "start_peak_v = $&start_peak_v"
echo "start_settle_ns = $&start_settle_ns"
echo "drop_settle_ns = $&drop_settle_ns"
echo "drop_error_mv = $&drop_error_mv"
echo "step_settle_ns = $&step_settle_ns"
echo "step_dip_mv = $&step_dip_mv"
echo "kick_mv = $&kick_mv"
echo "kick_settle_ns = $&kick_settle_ns"

* the worst margin over the four cases
echo "pm_deg = $&pm_worst"
.endc

.end
