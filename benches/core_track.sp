* mixer_core DC track gain

* LO and window timing
.param lo_period = {1/8.035g}
.param edge = 20p
.param skew = 4p

* RF and gate bus levels
.param vcm = 0.05
.param vdiff = 0.02
.param polarity = 1
.param bias = 0.55

* Phase under test, 1 for P (paths A and B) and 0 for M (paths C and D)
.param phase_p = 1
.param run_p = {phase_p}
.param run_m = {1 - phase_p}

* supply
vsupply vdd 0 {vdd}

* Drivers off: nstarve, the driver inputs and the pair gates are tied to 0 V,
* and the bench pulses the drains in their place. The pulses reach the gate
* buses through the coupling capacitors as the tanks would. o2 follows the
* opposite phase by the skew, so a window opens for about the skew plus the
* edge overlap. Both phases at once would sample rfp and rfm alike and cancel a
* DC difference, so each phase runs alone and the idle pair stays at rest.
vo1p o1p 0 pulse(0 {vdd*run_p} 0 {edge} {edge} {lo_period/2 - edge} {lo_period})
vo2p o2p 0 pulse(0 {vdd*run_p} {lo_period/2 + skew} {edge} {edge} {lo_period/2 - edge} {lo_period})
vo1m o1m 0 pulse(0 {vdd*run_m} {lo_period/2} {edge} {edge} {lo_period/2 - edge} {lo_period})
vo2m o2m 0 pulse(0 {vdd*run_m} {skew} {edge} {edge} {lo_period/2 - edge} {lo_period})

* gate bus bias, 50 kohm each; the idle pair is held at 0 V so its paths stay off
vbias_p bias_p 0 {bias*run_p}
vbias_m bias_m 0 {bias*run_m}
xr1p bias_p g1p 0 rppd w=0.5e-6 l=96e-6 b=0 m=1
xr2p bias_p g2p 0 rppd w=0.5e-6 l=96e-6 b=0 m=1
xr1m bias_m g1m 0 rppd w=0.5e-6 l=96e-6 b=0 m=1
xr2m bias_m g2m 0 rppd w=0.5e-6 l=96e-6 b=0 m=1

* RF sources, 50 ohm each to vcm with the DC difference
vrfp rfp_source 0 {vcm + polarity*vdiff/2}
vrfm rfm_source 0 {vcm - polarity*vdiff/2}
rrfp rfp_source rfp 50
rrfm rfm_source rfm 50

* device and hold capacitors, 0.3 pF each
xdut 0 0 0 0 0 0 0 0 0 o1p o2p o1m o2m g1p g2p g1m g2m rfp rfm hp hm vdd 0 mixer_core
xholdp hp 0 cap_cmim w=14.1u l=14.1u m=1
xholdm hm 0 cap_cmim w=14.1u l=14.1u m=1

* The hold capacitors start at vcm, so every millivolt of difference must come
* through the windows. The hold common mode drifts for some 30 ns after the
* gate buses settle, so the figure is taken near 80 ns.
.ic v(hp)={vcm} v(hm)={vcm}

* step from the truncation error, 5 ps at most
.options method=gear trtol=2

.control
save v(hp) v(hm) v(rfp_source) v(rfm_source)

* P paths, then M paths, each at both polarities of the DC difference
foreach phase 1 0
  alterparam phase_p = $phase
  foreach polarity 1 -1
    alterparam polarity = $polarity
    reset
    tran 1p 80n 0 5p
    let hold_difference = v(hp) - v(hm)
    let applied_difference = v(rfp_source) - v(rfm_source)
    meas tran hold_late avg hold_difference from=76n to=80n
    meas tran hold_early avg hold_difference from=56n to=60n
    meas tran applied_level avg applied_difference from=76n to=80n
    if $polarity > 0
      set late_plus = $&hold_late
      set early_plus = $&hold_early
      set applied_plus = $&applied_level
    else
      set late_minus = $&hold_late
      set early_minus = $&hold_early
      set applied_minus = $&applied_level
    end
  end

  * M paths join rfm to hp, so their gain carries the opposite sign
  let sign = 2*$phase - 1
  let applied_step = $applied_plus - $applied_minus
  let track_gain = sign*($late_plus - $late_minus)/applied_step
  let early_gain = sign*($early_plus - $early_minus)/applied_step
  let hold_offset = ($late_plus + $late_minus)/2*1000
  echo "track_gain = $&track_gain"
  echo "early_gain_phase$phase = $&early_gain"
  echo "hold_offset_mv_phase$phase = $&hold_offset"
end
.endc

.end
