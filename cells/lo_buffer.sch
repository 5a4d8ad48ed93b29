v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Self-biased input inverter} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 -100 0 0 {name=RTOP w=0.5e-6 l=12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -500 -70 0 1 {name=l16 lab=lo}
T {Pin bias to mid supply, 40 k.
Keeps the LO trough above vss,
so no pad or ESD junction on
the pin can clip it.} -560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 -100 0 0 {name=RBOTTOM w=0.5e-6 l=12e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l1 lab=lo}
C {lab_pin.sym} -300 -70 0 1 {name=l2 lab=vss}
T {Lower half of the pin bias.
With RTOP the LO sees 20 k,
as with one resistor to vss.} -340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=CIN model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -130 0 1 {name=l3 lab=lo}
C {lab_pin.sym} -100 -70 0 1 {name=l4 lab=gate}
T {coupling, 0.3 pF, 5x the gate load} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -200 0 0 {name=RFB w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 1 {name=l5 lab=out}
C {lab_pin.sym} 100 -170 0 1 {name=l6 lab=gate}
T {self-bias 20 k, settles in about 1 ns} 140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MP l=0.13u w=10.12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4408p ad=1.7204p ps=21.6u pd=10.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=out}
C {lab_pin.sym} 280 -60 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 320 -60 0 1 {name=l10 lab=vdd}
T {feeds two stages, fan-out 1} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN l=0.13u w=4.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.564p ad=0.782p ps=10.56u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 320 90 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 320 60 0 1 {name=l14 lab=vss}
T {p/n 2.2, trip point near mid supply} 360 50 0 0 0.2 0.2 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=lo}
C {opin.sym} -600 -780 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -760 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=vss}
