* LO bench balun, 1:2

* Drive gen from the generator EMF through 50 ohm. The secondary has no DC path
* to ground, so the IP pins set their own common mode. The 1:2 ratio lifts the
* open-pin swing to about 0.55 V per side.
.subckt lo_balun gen outp outm

* primary winding, Q = 10
lprimary gen primary_loss 0.489n
rprimary primary_loss 0 2.47

* secondary winding, Q = 10, turns ratio 2
lsecondary outp secondary_loss 1.956n
rsecondary secondary_loss outm 9.88

* coupling
kbalun lprimary lsecondary 0.85

* tune out the magnetizing inductance at band centre with the pin load
cprimary gen 0 0.463p
csecondary outp outm 114.8f
.ends lo_balun
