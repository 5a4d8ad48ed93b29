v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lo dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {lo} -75 -6 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vdd} 4 -46 0 0 0.2 0.2 {}
T {vss} 4 34 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
