v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Direct path, plain inverter} -200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MDP l=0.13u w=5.06u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7204p ad=0.8602p ps=11.48u pd=5.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=d1}
C {lab_pin.sym} -20 -420 0 0 {name=l3 lab=direct}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdd}
T {same as the starved inverter} 60 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MDN l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -350 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -320 0 0 {name=l7 lab=direct}
C {lab_pin.sym} 20 -320 0 1 {name=l8 lab=vss}
T {fan-out 1 into the last driver} 60 -330 0 0 0.2 0.2 {}
T {Delayed path, starved inverter} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MSP l=0.13u w=5.06u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7204p ad=0.8602p ps=11.48u pd=5.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=up}
C {lab_pin.sym} 20 -110 0 1 {name=l10 lab=d2}
C {lab_pin.sym} -20 -140 0 0 {name=l11 lab=starved}
C {lab_pin.sym} 20 -140 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MSN l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 20 -10 0 1 {name=l14 lab=down}
C {lab_pin.sym} -20 -40 0 0 {name=l15 lab=starved}
C {lab_pin.sym} 20 -40 0 1 {name=l16 lab=vss}
T {input load equal to the direct path} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=MTN l=0.26u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.04p ps=25.36u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -70 0 1 {name=l17 lab=down}
C {lab_pin.sym} 320 -10 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 -40 0 0 {name=l19 lab=nstarve}
C {lab_pin.sym} 320 -40 0 1 {name=l20 lab=vss}
T {pull-down 300 uA, sets the G2 rise} 360 -50 0 0 0.2 0.2 {}
T {Pull-up starving and trim legs} -200 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MTP0 l=0.26u w=17.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.984p ad=2.992p ps=36.56u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l22 lab=up}
C {lab_pin.sym} -20 160 0 0 {name=l23 lab=pstarve}
C {lab_pin.sym} 20 160 0 1 {name=l24 lab=vdd}
T {base 200 uA, code 0} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MTP1 l=0.26u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.496p ad=1.496p ps=9.48u pd=9.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 130 0 1 {name=l25 lab=leg0}
C {lab_pin.sym} 320 190 0 1 {name=l26 lab=up}
C {lab_pin.sym} 280 160 0 0 {name=l27 lab=pstarve}
C {lab_pin.sym} 320 160 0 1 {name=l28 lab=vdd}
T {50 uA leg} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MKP0 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.496p ad=1.496p ps=9.48u pd=9.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=leg0}
C {lab_pin.sym} 280 260 0 0 {name=l31 lab=trim0b}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=vdd}
T {leg switch} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MTP2 l=0.26u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.992p ad=2.992p ps=18.28u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 1 {name=l33 lab=leg1}
C {lab_pin.sym} 620 190 0 1 {name=l34 lab=up}
C {lab_pin.sym} 580 160 0 0 {name=l35 lab=pstarve}
C {lab_pin.sym} 620 160 0 1 {name=l36 lab=vdd}
T {100 uA leg} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MKP1 l=0.13u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.992p ad=2.992p ps=18.28u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 290 0 1 {name=l38 lab=leg1}
C {lab_pin.sym} 580 260 0 0 {name=l39 lab=trim1b}
C {lab_pin.sym} 620 260 0 1 {name=l40 lab=vdd}
T {Trim inverters and pull-up mirror} -200 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l42 lab=trim0b}
C {lab_pin.sym} -20 460 0 0 {name=l43 lab=trim0}
C {lab_pin.sym} 20 460 0 1 {name=l44 lab=vdd}
T {static, minimum size} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 530 0 1 {name=l45 lab=trim0b}
C {lab_pin.sym} 20 590 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l47 lab=trim0}
C {lab_pin.sym} 20 560 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 460 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 490 0 1 {name=l50 lab=trim1b}
C {lab_pin.sym} 280 460 0 0 {name=l51 lab=trim1}
C {lab_pin.sym} 320 460 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 530 0 1 {name=l53 lab=trim1b}
C {lab_pin.sym} 320 590 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 280 560 0 0 {name=l55 lab=trim1}
C {lab_pin.sym} 320 560 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MMN l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 530 0 1 {name=l57 lab=pstarve}
C {lab_pin.sym} 620 590 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 580 560 0 0 {name=l59 lab=nstarve}
C {lab_pin.sym} 620 560 0 1 {name=l60 lab=vss}
T {50 uA from the reference diode} 660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MMP l=0.26u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.496p ad=1.496p ps=9.48u pd=9.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 620 490 0 1 {name=l62 lab=pstarve}
C {lab_pin.sym} 580 460 0 0 {name=l63 lab=pstarve}
C {lab_pin.sym} 620 460 0 1 {name=l64 lab=vdd}
T {local pull-up reference} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=CPS model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 900 490 0 1 {name=l66 lab=pstarve}
T {0.3 pF, holds the line against the edges} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 560 0 0 {name=CNS model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 530 0 1 {name=l67 lab=nstarve}
C {lab_pin.sym} 900 590 0 1 {name=l68 lab=vss}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=direct}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=starved}
C {opin.sym} -600 -760 0 0 {name=p3 lab=d1}
C {opin.sym} -600 -740 0 0 {name=p4 lab=d2}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=trim1}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=trim0}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=nstarve}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
