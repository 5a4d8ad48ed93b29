v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 480 80 480 {}
L 4 -80 0 -80 480 {}
L 4 80 0 80 480 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d1p dir=in}
L 4 -100 20 -80 20 {}
T {d1p} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=d2p dir=in}
L 4 -100 40 -80 40 {}
T {d2p} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=d1m dir=in}
L 4 -100 60 -80 60 {}
T {d1m} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=d2m dir=in}
L 4 -100 80 -80 80 {}
T {d2m} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b1p dir=inout}
L 4 -100 100 -80 100 {}
T {b1p} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=b2p dir=inout}
L 4 -100 120 -80 120 {}
T {b2p} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=b1m dir=inout}
L 4 -100 140 -80 140 {}
T {b1m} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=b2m dir=inout}
L 4 -100 160 -80 160 {}
T {b2m} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=nstarve dir=in}
L 4 -100 180 -80 180 {}
T {nstarve} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=o1p dir=inout}
L 4 -100 200 -80 200 {}
T {o1p} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=o2p dir=inout}
L 4 -100 220 -80 220 {}
T {o2p} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=o1m dir=inout}
L 4 -100 240 -80 240 {}
T {o1m} -75 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=o2m dir=inout}
L 4 -100 260 -80 260 {}
T {o2m} -75 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=g1p dir=inout}
L 4 -100 280 -80 280 {}
T {g1p} -75 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=g2p dir=inout}
L 4 -100 300 -80 300 {}
T {g2p} -75 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=g1m dir=inout}
L 4 -100 320 -80 320 {}
T {g1m} -75 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=g2m dir=inout}
L 4 -100 340 -80 340 {}
T {g2m} -75 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=rfp dir=inout}
L 4 -100 360 -80 360 {}
T {rfp} -75 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=rfm dir=inout}
L 4 -100 380 -80 380 {}
T {rfm} -75 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=hp dir=inout}
L 4 -100 400 -80 400 {}
T {hp} -75 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=hm dir=inout}
L 4 -100 420 -80 420 {}
T {hm} -75 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=vdd dir=inout}
L 4 -100 440 -80 440 {}
T {vdd} -75 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=vss dir=inout}
L 4 -100 460 -80 460 {}
T {vss} -75 454 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 485 0 0 0.2 0.2 {}
