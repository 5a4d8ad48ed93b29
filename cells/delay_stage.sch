v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Direct path: one inverter} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MDP l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -140 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=vdd}
T {fan-out under 2 into the last driver} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=d1}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {Delayed path: starved inverter, then inverter} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MSP l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=starved}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {full pull-up} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=starved}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=in}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
T {wide, so the legs set the current} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=ML0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=nstarve}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {base leg, widest window at code 0} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=ML1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=nstarve}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=leg0}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {one unit} 360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MK0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 470 0 1 {name=l25 lab=leg0}
C {lab_pin.sym} 280 500 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 320 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l28 lab=vss}
T {switch twice the leg} 360 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=ML2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=nstarve}
C {lab_pin.sym} 620 430 0 1 {name=l31 lab=leg1}
C {lab_pin.sym} 620 400 0 1 {name=l32 lab=vss}
T {two units} 660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MK1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {name=l33 lab=leg1}
C {lab_pin.sym} 580 500 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 620 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=M2P l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 880 160 0 0 {name=l38 lab=starved}
C {lab_pin.sym} 920 190 0 1 {name=l39 lab=d2}
C {lab_pin.sym} 920 160 0 1 {name=l40 lab=vdd}
T {same as the direct inverter} 960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 230 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 880 260 0 0 {name=l42 lab=starved}
C {lab_pin.sym} 920 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l44 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p45 lab=in}
C {opin.sym} -300 -200 0 0 {name=p46 lab=d1}
C {opin.sym} -300 -180 0 0 {name=p47 lab=d2}
C {ipin.sym} -300 -160 0 0 {name=p48 lab=trim1}
C {ipin.sym} -300 -140 0 0 {name=p49 lab=trim0}
C {ipin.sym} -300 -120 0 0 {name=p50 lab=nstarve}
C {iopin.sym} -300 -100 0 0 {name=p51 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p52 lab=vss}
