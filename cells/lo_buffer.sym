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
L 4 -80 100 80 100 {}
L 4 -80 0 -80 100 {}
L 4 80 0 80 100 {}
B 5 -82.5 17.5 -77.5 22.5 {name=lo dir=in}
L 4 -100 20 -80 20 {}
T {lo} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=out dir=out}
L 4 -100 40 -80 40 {}
T {out} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -100 60 -80 60 {}
T {vdd} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -100 80 -80 80 {}
T {vss} -75 74 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
