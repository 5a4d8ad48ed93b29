v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Inverters, both starved from one mirror} -200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MDP l=0.13u w=7.59u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.581p ad=1.29p ps=16.54u pd=8.27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=upd}
C {lab_pin.sym} 20 190 0 1 {name=l2 lab=d1}
C {lab_pin.sym} -20 160 0 0 {name=l3 lab=direct}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=vdd}
T {p/n 2.2} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MDN l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.173p ad=1.173p ps=7.58u pd=7.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 320 190 0 1 {name=l6 lab=dnd}
C {lab_pin.sym} 280 160 0 0 {name=l7 lab=direct}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=vss}
T {drives 100 fF into the G1 pair} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MSP l=0.13u w=7.59u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.581p ad=1.29p ps=16.54u pd=8.27u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 1 {name=l9 lab=ups}
C {lab_pin.sym} 620 190 0 1 {name=l10 lab=d2}
C {lab_pin.sym} 580 160 0 0 {name=l11 lab=starved}
C {lab_pin.sym} 620 160 0 1 {name=l12 lab=vdd}
T {same as the direct inverter} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MSN l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.173p ad=1.173p ps=7.58u pd=7.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 130 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 920 190 0 1 {name=l14 lab=dns}
C {lab_pin.sym} 880 160 0 0 {name=l15 lab=starved}
C {lab_pin.sym} 920 160 0 1 {name=l16 lab=vss}
T {equal load on both phases} 960 150 0 0 0.2 0.2 {}
T {Starving devices, 50 uA per unit} -200 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MTPD l=0.26u w=70.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.96p ad=11.97p ps=91.4u pd=73.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l18 lab=upd}
C {lab_pin.sym} -20 320 0 0 {name=l19 lab=pstarve}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vdd}
T {800 uA, direct path} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MTND l=0.26u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=5.44p ps=43.4u pd=34.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 290 0 1 {name=l21 lab=dnd}
C {lab_pin.sym} 320 350 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l23 lab=nstarve}
C {lab_pin.sym} 320 320 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MTPS l=0.26u w=70.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=14.96p ad=11.97p ps=91.4u pd=73.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 290 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 350 0 1 {name=l26 lab=ups}
C {lab_pin.sym} 580 320 0 0 {name=l27 lab=pstarve}
C {lab_pin.sym} 620 320 0 1 {name=l28 lab=vdd}
T {800 uA at code 0} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MTNS l=0.26u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8p ad=5.44p ps=43.4u pd=34.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 290 0 1 {name=l29 lab=dns}
C {lab_pin.sym} 920 350 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l31 lab=nstarve}
C {lab_pin.sym} 920 320 0 1 {name=l32 lab=vss}
T {Trim legs on the G2 inverter} -200 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MTPL0 l=0.26u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.992p ad=2.992p ps=18.28u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=lp0}
C {lab_pin.sym} 20 510 0 1 {name=l34 lab=ups}
C {lab_pin.sym} -20 480 0 0 {name=l35 lab=pstarve}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vdd}
T {100 uA leg} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MTNL0 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 450 0 1 {name=l37 lab=dns}
C {lab_pin.sym} 320 510 0 1 {name=l38 lab=ln0}
C {lab_pin.sym} 280 480 0 0 {name=l39 lab=nstarve}
C {lab_pin.sym} 320 480 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MKP0 l=0.13u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.992p ad=2.992p ps=18.28u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 450 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 510 0 1 {name=l42 lab=lp0}
C {lab_pin.sym} 580 480 0 0 {name=l43 lab=trim0b}
C {lab_pin.sym} 620 480 0 1 {name=l44 lab=vdd}
T {leg switch} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MKN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 450 0 1 {name=l45 lab=ln0}
C {lab_pin.sym} 920 510 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 880 480 0 0 {name=l47 lab=trim0}
C {lab_pin.sym} 920 480 0 1 {name=l48 lab=vss}
T {leg switch} 960 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MTPL1 l=0.26u w=17.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.984p ad=2.992p ps=36.56u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 450 0 1 {name=l49 lab=lp1}
C {lab_pin.sym} 1220 510 0 1 {name=l50 lab=ups}
C {lab_pin.sym} 1180 480 0 0 {name=l51 lab=pstarve}
C {lab_pin.sym} 1220 480 0 1 {name=l52 lab=vdd}
T {200 uA leg} 1260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MTNL1 l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 590 0 1 {name=l53 lab=dns}
C {lab_pin.sym} 20 650 0 1 {name=l54 lab=ln1}
C {lab_pin.sym} -20 620 0 0 {name=l55 lab=nstarve}
C {lab_pin.sym} 20 620 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 0 {name=MKP1 l=0.13u w=17.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.984p ad=2.992p ps=36.56u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 590 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 320 650 0 1 {name=l58 lab=lp1}
C {lab_pin.sym} 280 620 0 0 {name=l59 lab=trim1b}
C {lab_pin.sym} 320 620 0 1 {name=l60 lab=vdd}
T {leg switch} 360 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MKN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 590 0 1 {name=l61 lab=ln1}
C {lab_pin.sym} 620 650 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 580 620 0 0 {name=l63 lab=trim1}
C {lab_pin.sym} 620 620 0 1 {name=l64 lab=vss}
T {leg switch} 660 610 0 0 0.2 0.2 {}
T {Trim inverters and pull-up mirror} -200 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l66 lab=trim0b}
C {lab_pin.sym} -20 780 0 0 {name=l67 lab=trim0}
C {lab_pin.sym} 20 780 0 1 {name=l68 lab=vdd}
T {static, minimum size} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 750 0 1 {name=l69 lab=trim0b}
C {lab_pin.sym} 320 810 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l71 lab=trim0}
C {lab_pin.sym} 320 780 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 810 0 1 {name=l74 lab=trim1b}
C {lab_pin.sym} 580 780 0 0 {name=l75 lab=trim1}
C {lab_pin.sym} 620 780 0 1 {name=l76 lab=vdd}
T {static, minimum size} 660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 750 0 1 {name=l77 lab=trim1b}
C {lab_pin.sym} 920 810 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 880 780 0 0 {name=l79 lab=trim1}
C {lab_pin.sym} 920 780 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MMN l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 750 0 1 {name=l81 lab=pstarve}
C {lab_pin.sym} 1220 810 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1180 780 0 0 {name=l83 lab=nstarve}
C {lab_pin.sym} 1220 780 0 1 {name=l84 lab=vss}
T {50 uA from the reference diode} 1260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MMP l=0.26u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.496p ad=1.496p ps=9.48u pd=9.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 890 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 950 0 1 {name=l86 lab=pstarve}
C {lab_pin.sym} -20 920 0 0 {name=l87 lab=pstarve}
C {lab_pin.sym} 20 920 0 1 {name=l88 lab=vdd}
T {pull-up reference} 60 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 920 0 0 {name=CPS model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 890 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 300 950 0 1 {name=l90 lab=pstarve}
T {0.3 pF, holds the line against the edges} 360 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 920 0 0 {name=CNS model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 890 0 1 {name=l91 lab=nstarve}
C {lab_pin.sym} 600 950 0 1 {name=l92 lab=vss}
T {0.3 pF} 660 910 0 0 0.2 0.2 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=direct}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=starved}
C {opin.sym} -600 -760 0 0 {name=p3 lab=d1}
C {opin.sym} -600 -740 0 0 {name=p4 lab=d2}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=trim1}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=trim0}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=nstarve}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
