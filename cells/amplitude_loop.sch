v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Trough of the gate buses} -200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MTRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=trough}
C {lab_pin.sym} 20 190 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l3 lab=g1p}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=vdd}
T {follower, pulls the trough down} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MTRM l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=trough}
C {lab_pin.sym} 320 190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l7 lab=g1m}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=MTR2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 1 {name=l9 lab=trough}
C {lab_pin.sym} 620 190 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l11 lab=g2p}
C {lab_pin.sym} 620 160 0 1 {name=l12 lab=vdd}
T {every bus, the deepest sets the trough} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 160 0 0 {name=MTR2M l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 130 0 1 {name=l13 lab=trough}
C {lab_pin.sym} 920 190 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l15 lab=g2m}
C {lab_pin.sym} 920 160 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=MTRU l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 190 0 1 {name=l18 lab=trough}
C {lab_pin.sym} 1180 160 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1220 160 0 1 {name=l20 lab=vdd}
T {12 uA, releases faster than the loop settles} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CTR model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 lab=trough}
C {lab_pin.sym} 0 330 0 1 {name=l22 lab=vss}
T {50 fF hold} 60 290 0 0 0.2 0.2 {}
T {Reference, level1 less the target amplitude} -200 380 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 460 0 0 {name=RREF w=0.5e-6 l=12.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 1 {name=l23 lab=level1}
C {lab_pin.sym} 0 490 0 1 {name=l24 lab=refg}
T {10 uA across it, about 0.33 V} 60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MRS l=0.26u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=refg}
C {lab_pin.sym} 320 490 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l27 lab=nstarve}
C {lab_pin.sym} 320 460 0 1 {name=l28 lab=vss}
T {10 uA from the reference diode} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MRF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=refer}
C {lab_pin.sym} 620 490 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 460 0 0 {name=l31 lab=refg}
C {lab_pin.sym} 620 460 0 1 {name=l32 lab=vdd}
T {same follower as the trough side} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 460 0 0 {name=MRU l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 920 490 0 1 {name=l34 lab=refer}
C {lab_pin.sym} 880 460 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 920 460 0 1 {name=l36 lab=vdd}
T {matches MTRU} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 460 0 0 {name=CRF model=cap_cmim w=5.72e-6 l=5.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 430 0 1 {name=l37 lab=refer}
C {lab_pin.sym} 1200 490 0 1 {name=l38 lab=vss}
T {matches CTR} 1260 450 0 0 0.2 0.2 {}
T {Error amplifier} -200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MAT l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=atail}
C {lab_pin.sym} 20 790 0 1 {name=l40 lab=vss}
C {lab_pin.sym} -20 760 0 0 {name=l41 lab=nstarve}
C {lab_pin.sym} 20 760 0 1 {name=l42 lab=vss}
T {20 uA tail} 60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 730 0 1 {name=l43 lab=actl}
C {lab_pin.sym} 320 790 0 1 {name=l44 lab=atail}
C {lab_pin.sym} 280 760 0 0 {name=l45 lab=trough}
C {lab_pin.sym} 320 760 0 1 {name=l46 lab=vss}
T {deep trough raises actl} 360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 730 0 1 {name=l47 lab=amir}
C {lab_pin.sym} 620 790 0 1 {name=l48 lab=atail}
C {lab_pin.sym} 580 760 0 0 {name=l49 lab=refer}
C {lab_pin.sym} 620 760 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 760 0 0 {name=MAD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 730 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 790 0 1 {name=l52 lab=amir}
C {lab_pin.sym} 880 760 0 0 {name=l53 lab=amir}
C {lab_pin.sym} 920 760 0 1 {name=l54 lab=vdd}
T {mirror load} 960 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=MAO l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 730 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 790 0 1 {name=l56 lab=actl}
C {lab_pin.sym} 1180 760 0 0 {name=l57 lab=amir}
C {lab_pin.sym} 1220 760 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CA model=cap_cmim w=22.31e-6 l=22.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 0 930 0 1 {name=l60 lab=actl}
T {0.75 pF, dominant pole} 60 890 0 0 0.2 0.2 {}
T {Tail bias of the drivers} -200 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MCP l=0.5u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=33.36u pd=33.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1030 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1090 0 1 {name=l62 lab=ntail}
C {lab_pin.sym} -20 1060 0 0 {name=l63 lab=actl}
C {lab_pin.sym} 20 1060 0 1 {name=l64 lab=vdd}
T {24 um, enough tail current at ss_hot} 60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1060 0 0 {name=MCD l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1030 0 1 {name=l65 lab=ntail}
C {lab_pin.sym} 320 1090 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 280 1060 0 0 {name=l67 lab=ntail}
C {lab_pin.sym} 320 1060 0 1 {name=l68 lab=vss}
T {diode, each tail mirrors 16 times} 360 1050 0 0 0.2 0.2 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=g1p}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=g2p}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=g1m}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=g2m}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=level1}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=pbias}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=nstarve}
C {opin.sym} -600 -660 0 0 {name=p8 lab=ntail}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=vss}
