* follower loop gain and phase margin

.options method=gear reltol=1e-4

* supply the cells, sensing the follower apart
vsupply vdd 0 {vdd}
vsense vdd vdd_follower 0

* feed the reference current, 1 Mohm beside it
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias

* close the loop at dc and break it for ac
vin inp 0 0.25
xdut inp inm out pbias vdd_follower 0 follower
cload out 0 2p
lbreak out inm 1k
cbreak inm inject 1k
vinject inject 0 dc 0 ac 1

.control
save v(out) v(inm) v(inp) i(vsense)

* find the operating point at 0.25 V in
op
let idd_ua = i(vsense)*1e6
let offset_mv = (v(out) - v(inp))*1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* sweep the dc transfer slope over 0.10 to 0.40 V
dc vin 0.05 0.45 0.005
let slope = deriv(v(out))
meas dc slope_min min slope from=0.1 to=0.4
meas dc slope_max max slope from=0.1 to=0.4

* measure the loop gain
ac dec 50 1k 10g
let loop = -v(out)/v(inm)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac pm_deg find margin when loop_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"

* short the break and drive the input for the closed-loop gain
alter lbreak = 1e-15
alter cbreak = 1e-18
alter vinject ac = 0
alter vin ac = 1
ac dec 20 1meg 100meg
let closed_db = db(v(out)/v(inp))
meas ac gain_25m_db find closed_db at=25e6
.endc

.end
