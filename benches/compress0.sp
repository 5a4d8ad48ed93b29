* hoasmix compression at 0 dBm

.param lo_freq = 8.035g
.param rf_freq = {3*lo_freq}
.include $ROOT/benches/setup.inc

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifm) v(refp) v(refm)

* small signal, two phases
foreach phase 0 90
  alterparam rf_phase = $phase
  reset
  tran 1p 30n
  wrdata c0_ss_p{$phase}.txt v(ifp) v(ifm) v(refp) v(refm)
end

* 0 dBm, four phases
alterparam rf_dbm = 0
foreach phase 0 45 90 135
  alterparam rf_phase = $phase
  reset
  tran 1p 30n
  wrdata c0_ls_p{$phase}.txt v(ifp) v(ifm) v(refp) v(refm)
end
.endc

.end
