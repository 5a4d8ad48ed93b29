* hoasmix window-open noise for the noise figure estimate

* Run by the noise bench in its run folder (SIGNOFF_DIR) after noise_levels.sp,
* whose levels it reads from noise_levels.inc there.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/rf_balun.inc
.include $SIGNOFF_DIR/noise_levels.inc

* Select the sparse solver even if KLU is asked for elsewhere, because ngspice
* refuses noise analysis under KLU.
.options sparse

* supply and reference current
vsupply vdd 0 {vdd}
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias

* Hold vcm at its level in the LO run through a 1 H choke. Without it the steady
* switch current of the open window, which the LO edges return in the real
* circuit, would pull vcm down through the divider.
lvcm vcm vcm_feed 1
vvcm vcm_feed 0 {vcm_level}

* RF generator and balun
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf_gen 50
xrfbalun rf_gen rfp rfm rf_balun
cwire_rfp rfp 0 20f
cwire_rfm rfm 0 20f

* switch core with the P window open, drivers off
xcore 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd g1p g2p g1m g2m rfp rfm hp hm vdd 0 mixer_core
vg1p g1p 0 {g1p_top}
vg2p g2p 0 {g2p_top}
vg1m g1m 0 0
vg2m g2m 0 0

* hold nodes held at the hold common mode through noiseless resistors of 1 milliohm
* until the follower runs load them
xholdp hp 0 cap_cmim w=8.2u l=8.2u m=1
xholdm hm 0 cap_cmim w=8.2u l=8.2u m=1
cwire_hp hp 0 10f
cwire_hm hm 0 10f
vholdp hold_sourcep 0 dc {hold_level}
vholdm hold_sourcem 0 dc {hold_level}
rholdp hold_sourcep hp 1m noisy=0
rholdm hold_sourcem hm 1m noisy=0

* differential short-circuit current into the hold nodes, 1 V per A
hsensep isc isc_mid vholdp 1
hsensem isc_mid 0 vholdm -1

* IF followers and their loads
xfollowp hp ifp ifp pbias vdd 0 follower
xfollowm hm ifm ifm pbias vdd 0 follower
cifp ifp 0 2p
cifm ifm 0 2p

* lone kit resistors for the thermal noise check
icheck_rppd 0 check_rppd dc 0 ac 1
xcheck_rppd check_rppd 0 0 rppd w=4e-6 l=0.5e-6 m=1 b=0
icheck_rhigh 0 check_rhigh dc 0 ac 1
xcheck_rhigh check_rhigh 0 0 rhigh w=0.5e-6 l=6e-6 m=1 b=0

.control
set sqrnoise
set filetype = ascii

* bands m fLO + fIF from m = 0 and m fLO - fIF from m = 1, as noise_fold.py expects
let lo_freq = 8.035e9
let if_freq = 25e6
let harmonics = 40
let upper_count = harmonics + 1
let upper_stop = harmonics*lo_freq + if_freq
let lower_count = harmonics
let lower_start = lo_freq - if_freq
let lower_stop = harmonics*lo_freq - if_freq
let if_stop = 2*if_freq

* operating point of the open window
op
let switch_ua = 1e6*i(vholdp)
echo "noise_switch_ua = $&switch_ua"

* Several device noise names hold spaces, so the plots go out as ASCII raw files
* rather than wrdata columns.

* short-circuit current noise of every device in the upper and lower bands
noise v(isc) vrf lin $&upper_count $&if_freq $&upper_stop 1
setplot noise1
write noise_upper.raw
noise v(isc) vrf lin $&lower_count $&lower_start $&lower_stop 1
setplot noise3
write noise_lower.raw

* each kit resistor alone, against 4kT times its resistance
noise v(check_rppd) icheck_rppd lin 2 $&if_freq $&if_stop
setplot noise5
write noise_rppd.raw onoise_spectrum
noise v(check_rhigh) icheck_rhigh lin 2 $&if_freq $&if_stop
setplot noise7
write noise_rhigh.raw onoise_spectrum
ac lin 1 $&if_freq $&if_freq
let rppd_ohm = real(v(check_rppd))
let rhigh_ohm = real(v(check_rhigh))
echo "rppd_ohm = $&rppd_ohm" > noise_hold.txt
echo "rhigh_ohm = $&rhigh_ohm" >> noise_hold.txt

* follower noise referred to the hold, driven from vholdp alone
alter vrf ac = 0
alter icheck_rppd ac = 0
alter icheck_rhigh ac = 0
alter vholdp ac = 1
noise v(ifp,ifm) vholdp lin 2 $&if_freq $&if_stop
setplot noise9
write noise_follower.raw inoise_spectrum onoise_spectrum

* differential conductance of the open window at the IF
alter vholdp ac = 0.5
alter vholdm ac = -0.5
ac lin 1 $&if_freq $&if_freq
let open_siemens = -real(i(vholdp) - i(vholdm))
echo "open_siemens = $&open_siemens" >> noise_hold.txt

* differential hold admittance with every window closed, in the same bands
alter vg1p dc = 0
alter vg2p dc = 0
op
ac lin $&upper_count $&if_freq $&upper_stop
let hold_admittance = -(i(vholdp) - i(vholdm))
write hold_upper.raw hold_admittance
ac lin $&lower_count $&lower_start $&lower_stop
let hold_admittance = -(i(vholdp) - i(vholdm))
write hold_lower.raw hold_admittance

* Follower output noise with each hold node loaded by a noiseless conductance in
* place of the windows' average, over a grid that noise_fold.py interpolates. The
* follower's input pair kicks noise back into the hold, so its noise depends on
* this load.
alter vholdp ac = 1
alter vholdm ac = 0
echo "siemens output_v2_per_hz" > noise_follower_load.txt
foreach siemens 1e-6 1.33e-6 1.78e-6 2.37e-6 3.16e-6 4.22e-6 5.62e-6 7.5e-6 1e-5 1.33e-5 1.78e-5 2.37e-5 3.16e-5 4.22e-5 5.62e-5 7.5e-5 1e-4 1.33e-4 1.78e-4 2.37e-4 3.16e-4 4.22e-4 5.62e-4 7.5e-4 1e-3 1.33e-3 1.78e-3 2.37e-3 3.16e-3 4.22e-3 5.62e-3 7.5e-3 1e-2
  let load_ohm = 1/$siemens
  alter rholdp = $&load_ohm
  alter rholdm = $&load_ohm
  noise v(ifp,ifm) vholdp lin 2 $&if_freq $&if_stop
  setplot previous
  let load_noise = onoise_spectrum[0]
  echo "$siemens $&load_noise" >> noise_follower_load.txt
end
.endc

.end
