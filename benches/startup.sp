* hoasmix start-up from a supply ramp

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc
.include $ROOT/benches/replica.inc

* hold capacitors forced to a fraction hold_start of vdd at the start
.param hold_start = 0
.ic v(xdut.hp)={hold_start*vdd} v(xdut.hm)={hold_start*vdd}

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(vdd) v(xdut.hp) v(xdut.hm) v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m)
alterparam supply_start = 0
alterparam supply_ramp = 20n

* Start the hold capacitors discharged (their level at power-up), then charged to vdd.
* The low case keeps the plain file names, which the window count reads.
set gate_swing = 10
foreach start 0 1
  alterparam hold_start = $start
  reset
  tran 2p 250n

  * final IF common mode over the last 20 ns
  let if_common = (v(ifp) + v(ifm))/2
  meas tran final_level avg if_common from=230n to=250n
  let settle_error = abs(if_common - final_level)
  meas tran last_excursion when settle_error=0.005 cross=last

  * time from the supply at 90 %
  let supply_final = v(vdd)[length(v(vdd)) - 1]
  let supply_90 = 0.9*supply_final
  meas tran supply_up when v(vdd)=$&supply_90 rise=1
  let settle_ns = (last_excursion - supply_up)*1e9

  * smallest gate swing over the last 20 ns, so that a dead LO reads no start-up
  meas tran swing_g1p pp v(xdut.g1p) from=230n to=250n
  meas tran swing_g2p pp v(xdut.g2p) from=230n to=250n
  meas tran swing_g1m pp v(xdut.g1m) from=230n to=250n
  meas tran swing_g2m pp v(xdut.g2m) from=230n to=250n
  let swing = swing_g1p
  if swing_g2p < swing
    let swing = swing_g2p
  end
  if swing_g1m < swing
    let swing = swing_g1m
  end
  if swing_g2m < swing
    let swing = swing_g2m
  end
  if swing < $gate_swing
    set gate_swing = $&swing
  end

  * keep the gates for the window count at the end
  if $start = 0
    set case = startup
    set settle_low = $&settle_ns
    echo "settle_low_ns = $&settle_ns"
  else
    set case = startup_high
    set settle_high = $&settle_ns
    echo "settle_high_ns = $&settle_ns"
  end
  wrdata window_{$case}.txt v(xdut.g1p) v(xdut.g2p) v(xdut.g1m) v(xdut.g2m) v(vdd)

  * turn-on level at the settled hold common mode, as in the trim_window bench
  let hold_cm = (v(xdut.hp) + v(xdut.hm))/2
  meas tran hold_level avg hold_cm from=249n to=250n
  alter vreplica_source dc = $&hold_level
  dc vreplica_gate 0.2 1.2 0.004
  let replica_current = -i(vreplica_drain)
  meas dc von find v(replica_gate) when replica_current=1.54e-6
  echo "von = $&von" > von_{$case}.txt
end

* the slower of the two starts, if the gates swing at all
echo "gate_swing_v = $gate_swing"
if $gate_swing < 0.1
  echo "no start-up read: the gates swing $gate_swing V, under 0.1 V"
else
  if $settle_low > $settle_high
    echo "settle_ns = $settle_low"
  else
    echo "settle_ns = $settle_high"
  end
end
.endc

.end
