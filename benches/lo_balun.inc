* LO bench balun

* Drive gen from the generator EMF through 50 ohm. The secondary has no DC path
* to ground, so the IP pins set their own common mode. Insertion loss into a
* matched 100 ohm load is 1.02 dB at 8.035 GHz.
.subckt lo_balun gen outp outm

* primary winding, Q = 10
lprimary gen primary_loss 0.489n
rprimary primary_loss 0 2.47

* secondary winding, Q = 10, turns ratio 1.41
lsecondary outp secondary_loss 0.978n
rsecondary secondary_loss outm 4.94

* coupling
kbalun lprimary lsecondary 0.85

* tune out the magnetizing inductance at band centre
cprimary gen 0 0.463p
csecondary outp outm 0.2315p
.ends lo_balun
