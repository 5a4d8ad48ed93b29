* bench levels

* 0 dBm LO from the 50 ohm generator, no cycle dropped
.param lo_emf = 0.6325
.param lo_skip_until = 0

* RF balun insertion loss into a matched 100 ohm load, from an AC run at 24.105 GHz
.param rf_balun_loss_db = 1.02

* RF power delivered by the balun into a matched 100 ohm load
.param rf_dbm = -30
.param rf_emf = {2*sqrt(2*50*1e-3*pwr(10, (rf_dbm + rf_balun_loss_db)/10))}
.param rf_phase = 0

* RF phase steps and switch-off, none unless a bench sets them
.param rf_phase_step = 0
.param rf_step_at = 1
.param rf_step_every = 1
.param rf_step_ramp = 0.5n
.param rf_off_at = 1

* supply already up unless a bench ramps it
.param supply_start = 1
.param supply_ramp = 1n
