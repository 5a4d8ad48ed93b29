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
L 4 -80 200 80 200 {}
L 4 -80 0 -80 200 {}
L 4 80 0 80 200 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pbias dir=in}
L 4 -100 20 -80 20 {}
T {pbias} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=la dir=in}
L 4 -100 40 -80 40 {}
T {la} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=lb dir=in}
L 4 -100 60 -80 60 {}
T {lb} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=b1p dir=inout}
L 4 -100 80 -80 80 {}
T {b1p} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b2p dir=inout}
L 4 -100 100 -80 100 {}
T {b2p} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=b1m dir=inout}
L 4 -100 120 -80 120 {}
T {b1m} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=b2m dir=inout}
L 4 -100 140 -80 140 {}
T {b2m} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vdd dir=inout}
L 4 -100 160 -80 160 {}
T {vdd} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vss dir=inout}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 205 0 0 0.2 0.2 {}
