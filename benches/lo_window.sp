* hoasmix conduction window against trim code

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc

* trapezoidal rule at a 2 ps step
.options method=trap

.control
set wr_singlescale
set wr_vecnames
save v(xdut.hp) v(xdut.hm) v(vdd) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m)
alterparam rf_emf = 0

* chosen code with the LO 3 dB low, then every trim code
foreach code 4 0 1 2 3
  if $code = 4
    set case = lowlo
    alterparam lo_emf = 0.4472
  else
    set case = code{$code}
    alterparam lo_emf = 0.6325
  end
  if $code = 0
    alterparam trim1_level = 0
    alterparam trim0_level = 0
  end
  if $code = 1
    alterparam trim1_level = 0
    alterparam trim0_level = 1
  end
  if $code = 2
    alterparam trim1_level = 1
    alterparam trim0_level = 0
  end
  if $code = 3
    alterparam trim1_level = 1
    alterparam trim0_level = 1
  end
  reset
  tran 2p 30n
  wrdata window_{$case}.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)

  * turn-on level at the settled hold common mode, as in the conversion bench
  let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
  meas tran hold_level avg hold_cm from=29n to=30n
  alter vreplica_source dc = $&hold_level
  dc vreplica_gate 0.2 1.2 0.004
  let replica_current = -i(vreplica_drain)
  meas dc von find v(replica_gate) when replica_current=1.54e-6
  echo "von = $&von" > von_{$case}.txt
end
.endc

.end
