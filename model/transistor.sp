* hoasmix model comparison, whole IP at zero IF
.include $HEADER
.include $NETLIST
.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm) v(xdut.g2p) v(xdut.g2m)

* small signal, two phases
foreach phase 0 90
  alterparam rf_phase = $phase
  reset
  tran 1p 30n
  wrdata transistor_p{$phase}.txt v(ifp) v(ifm) v(refp) v(refm) v(xdut.hp) v(xdut.hm) v(xdut.g2p) v(xdut.g2m)
end

* no RF, for the offset that each phase carries
alterparam rf_emf = 0
reset
tran 1p 30n
wrdata transistor_off.txt v(ifp) v(ifm) v(xdut.hp) v(xdut.hm)
.endc
.end
