v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inm}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=pbias}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Input stage} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -340 0 0 {name=MP0 l=0.5u w=20u ng=2 m=3 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -340 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -80 -310 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -80 -340 0 1 {name=l4 lab=vdd}
T {tail, 3x the bias diode (150 uA)} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MP1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -230 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -220 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -170 0 1 {name=l7 lab=n1}
C {lab_pin.sym} -180 -200 0 1 {name=l8 lab=vdd}
T {20 um2 for offset, wide for headroom at 0.4 V in} -140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=inm}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
T {matches MP1} 60 -250 0 0 0.2 0.2 {}
T {MP1 and MP2 sit in a well tied to vdd. Body effect raises their source at low input and keeps MP1 saturated near 0.1 V.} -200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MN3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -50 0 1 {name=l13 lab=n2}
C {lab_pin.sym} -20 -20 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 20 10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l16 lab=vss}
T {10 um2 for offset, mirror pole near 700 MHz} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -20 0 0 {name=MN4 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -50 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -220 -20 0 0 {name=l18 lab=n2}
C {lab_pin.sym} -180 10 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -180 -20 0 1 {name=l20 lab=vss}
T {matches MN3} -140 -70 0 0 0.2 0.2 {}
T {Output stage} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 0 {name=MP7 l=0.5u w=20u ng=2 m=12 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 480 -340 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 520 -310 0 1 {name=l23 lab=out}
C {lab_pin.sym} 520 -340 0 1 {name=l24 lab=vdd}
T {load, 12x the bias diode (600 uA)} 560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=MN6 l=0.2u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=41p ad=38p ps=228.2u pd=207.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -50 0 1 {name=l25 lab=out}
C {lab_pin.sym} 480 -20 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 520 10 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 -20 0 1 {name=l28 lab=vss}
T {about 12 mS for the 2 pF pole, wide to stay saturated near 0.1 V out} 560 -70 0 0 0.2 0.2 {}
T {Compensation} 400 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=RZ w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 190 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 300 250 0 1 {name=l30 lab=nz}
T {about 1.1 kohm, left half plane zero near 360 MHz} 360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 360 0 0 {name=CC model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=l31 lab=nz}
C {lab_pin.sym} 300 390 0 1 {name=l32 lab=out}
T {about 0.44 pF, sets the unity-gain frequency with MP1} 360 310 0 0 0.2 0.2 {}
