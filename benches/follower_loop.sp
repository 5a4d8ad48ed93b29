* follower loop gain and phase margin

.options method=gear reltol=1e-4

* supply the cells, sensing the follower apart
vsupply vdd 0 {vdd}
vsense vdd vdd_follower 0

* feed the reference current, 1 Mohm beside it
ireference vdd iref 50u
rreference vdd iref 1meg
xbias iref nstarve pbias vcm rfp rfm vdd 0 bias

* close the loop at dc and break it for ac at the op-amp input
vin inp 0 0.05
xdut inp inm out pbias vdd_follower 0 follower
cload out 0 2p
lbreak out inm 1k
cbreak inm inject 1k
vinject inject 0 dc 0 ac 1

.control
save v(out) v(inm) v(inp) v(xdut.shift) i(vsense)

* find the operating point at a 0.05 V hold level
op
let idd_ua = i(vsense)*1e6
let shift_mv = (v(out) - v(inp))*1e3
echo "idd_ua = $&idd_ua"
echo "shift_mv = $&shift_mv"

* The offset is that of the op-amp alone, from the level-shift node to the output.
let offset_mv = (v(out) - v(xdut.shift))*1e3
echo "offset_mv = $&offset_mv"

* sweep the dc transfer slope over the hold range
dc vin -0.1 0.35 0.005
let slope = deriv(v(out))
meas dc slope_min min slope from=-0.05 to=0.3
meas dc slope_max max slope from=-0.05 to=0.3

* measure the loop gain at the lowest hold level
alter vin dc = -0.05
ac dec 50 1k 10g
let loop = -v(out)/v(inm)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac pm_deg find margin when loop_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"

* repeat at the highest hold level
alter vin dc = 0.3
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
alter vin dc = 0.05
alter vin ac = 1
ac dec 20 100k 100meg

* compare the gain at 25 MHz with its value at 100 kHz
let closed_db = db(v(out)/v(inp))
let droop_db = closed_db - closed_db[0]
meas ac gain_25m_db find droop_db at=25e6
.endc

.end
