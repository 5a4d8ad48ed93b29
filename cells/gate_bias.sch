v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica of one switch} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -460 0 0 {name=MRN l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -460 0 0 {name=l3 lab=nstarve}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vss}
T {50 uA from the reference diode} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=MRD l=0.5u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.992p ad=2.992p ps=18.28u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -490 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -430 0 1 {name=l6 lab=mirror}
C {lab_pin.sym} 280 -460 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 320 -460 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 0 {name=MRS l=0.5u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.264p ad=1.632p ps=20.56u pd=10.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -490 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -430 0 1 {name=l10 lab=level2}
C {lab_pin.sym} 580 -460 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 620 -460 0 1 {name=l12 lab=vdd}
T {54 uA, four switch units} 660 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -340 0 0 {name=ROFF w=4e-6 l=16.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -370 0 1 {name=l13 lab=level2}
C {lab_pin.sym} 600 -310 0 1 {name=l14 lab=level1}
T {60 mV, bus mean at the turn-on level} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 0 {name=MREP l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=2.38p ad=2.04p ps=17.36u pd=16.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=level1}
C {lab_pin.sym} 620 -190 0 1 {name=l16 lab=source}
C {lab_pin.sym} 580 -220 0 0 {name=l17 lab=level1}
C {lab_pin.sym} 620 -220 0 1 {name=l18 lab=vss}
T {six switch units at 9 uA each} 660 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -220 0 0 {name=CL1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -250 0 1 {name=l19 lab=level1}
C {lab_pin.sym} 900 -190 0 1 {name=l20 lab=vss}
T {0.1 pF each} 940 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -340 0 0 {name=CL2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -370 0 1 {name=l21 lab=level2}
C {lab_pin.sym} 900 -310 0 1 {name=l22 lab=vss}
T {Replica source held at the hold common mode} -200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTL l=0.5u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.992p ad=2.992p ps=18.28u pd=18.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l24 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=vdd}
T {50 uA tail} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MIS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 320 30 0 1 {name=l28 lab=sense}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=source}
C {lab_pin.sym} 320 0 0 1 {name=l30 lab=vdd}
T {diode side, replica source} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=drive}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=hp}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=vdd}
T {half each, the average of hp and hm} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MIM l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 920 30 0 1 {name=l36 lab=drive}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=hm}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MLD l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 90 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 320 150 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=l41 lab=sense}
C {lab_pin.sym} 320 120 0 1 {name=l42 lab=vss}
T {wide, low drain level for the pMOS pair} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MLO l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 90 0 1 {name=l43 lab=drive}
C {lab_pin.sym} 620 150 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l45 lab=sense}
C {lab_pin.sym} 620 120 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MSK l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.2p ad=6.8p ps=62.04u pd=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 90 0 1 {name=l47 lab=source}
C {lab_pin.sym} 920 150 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 880 120 0 0 {name=l49 lab=drive}
C {lab_pin.sym} 920 120 0 1 {name=l50 lab=vss}
T {wide, sinks 54 uA in triode near 0 V} 960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=CD model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=l51 lab=drive}
C {lab_pin.sym} 1200 150 0 1 {name=l52 lab=vss}
T {dominant pole, 1.5 pF} 1240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l53 lab=source}
C {lab_pin.sym} 1200 30 0 1 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RS w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l55 lab=source}
C {lab_pin.sym} 1500 30 0 1 {name=l56 lab=vss}
T {8 k, sets the source node impedance for the servo} 1540 -10 0 0 0.2 0.2 {}
T {Gate bus bias} -200 260 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 360 0 0 {name=RBG1P w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 1 {name=l57 lab=level2}
C {lab_pin.sym} 0 390 0 1 {name=l58 lab=g1p}
C {sg13g2_pr/rhigh.sym} 300 360 0 0 {name=RBG2P w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 330 0 1 {name=l59 lab=level2}
C {lab_pin.sym} 300 390 0 1 {name=l60 lab=g2p}
C {sg13g2_pr/rhigh.sym} 600 360 0 0 {name=RBG1M w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 330 0 1 {name=l61 lab=level2}
C {lab_pin.sym} 600 390 0 1 {name=l62 lab=g1m}
C {sg13g2_pr/rhigh.sym} 900 360 0 0 {name=RBG2M w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 330 0 1 {name=l63 lab=level2}
C {lab_pin.sym} 900 390 0 1 {name=l64 lab=g2m}
T {20 k, settles the bus level in about 1 ns} 0 430 0 0 0.2 0.2 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=nstarve}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=hp}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=hm}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=g1p}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=g2p}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=g1m}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=g2m}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
C {opin.sym} -600 -620 0 0 {name=p10 lab=level1}
