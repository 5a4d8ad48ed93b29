* RF bench balun

* Drive gen from the generator EMF through 50 ohm. The secondary has no DC path
* to ground, so the IP pins set their own common mode. Insertion loss into a
* matched 100 ohm load is 1.02 dB at 24.125 GHz.
.subckt rf_balun gen outp outm

* primary winding, Q = 10
lprimary gen primary_loss 0.163n
rprimary primary_loss 0 2.47

* secondary winding, Q = 10, turns ratio 1.41
lsecondary outp secondary_loss 0.326n
rsecondary secondary_loss outm 4.94

* coupling
kbalun lprimary lsecondary 0.85

* tune out the magnetizing inductance at band centre
cprimary gen 0 0.154p
csecondary outp outm 0.0771p
.ends rf_balun
