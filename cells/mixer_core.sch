v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Last drivers} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MD1PP l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=d1p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=g1p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {edge about 35 ps into the gate bus} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MD1PN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=g1p}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=d1p}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
C {capa.sym} 120 -200 0 0 {name=CW1P m=1 value=5f}
C {lab_pin.sym} 120 -230 0 1 {name=l9 lab=g1p}
C {lab_pin.sym} 120 -170 0 1 {name=l10 lab=vss}
T {estimated gate bus wire} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MD2PP l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l12 lab=d2p}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=g2p}
C {lab_pin.sym} 320 -300 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MD2PN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=g2p}
C {lab_pin.sym} 280 -200 0 0 {name=l16 lab=d2p}
C {lab_pin.sym} 320 -170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l18 lab=vss}
C {capa.sym} 420 -200 0 0 {name=CW2P m=1 value=5f}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=g2p}
C {lab_pin.sym} 420 -170 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MD1MP l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=d1m}
C {lab_pin.sym} 620 -270 0 1 {name=l23 lab=g1m}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MD1MN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=g1m}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=d1m}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vss}
C {capa.sym} 720 -200 0 0 {name=CW1M m=1 value=5f}
C {lab_pin.sym} 720 -230 0 1 {name=l29 lab=g1m}
C {lab_pin.sym} 720 -170 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MD2MP l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l32 lab=d2m}
C {lab_pin.sym} 920 -270 0 1 {name=l33 lab=g2m}
C {lab_pin.sym} 920 -300 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MD2MN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l35 lab=g2m}
C {lab_pin.sym} 880 -200 0 0 {name=l36 lab=d2m}
C {lab_pin.sym} 920 -170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l38 lab=vss}
C {capa.sym} 1020 -200 0 0 {name=CW2M m=1 value=5f}
C {lab_pin.sym} 1020 -230 0 1 {name=l39 lab=g2m}
C {lab_pin.sym} 1020 -170 0 1 {name=l40 lab=vss}
T {Series pairs, G2 on the RF side} -200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l41 lab=rfp}
C {lab_pin.sym} -20 0 0 0 {name=l42 lab=g2p}
C {lab_pin.sym} 20 30 0 1 {name=l43 lab=mida}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=vss}
T {minimum L for fast gates, W for the IF pole} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 1 {name=l45 lab=mida}
C {lab_pin.sym} -20 100 0 0 {name=l46 lab=g1p}
C {lab_pin.sym} 20 130 0 1 {name=l47 lab=hp}
C {lab_pin.sym} 20 100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l49 lab=rfm}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=g2p}
C {lab_pin.sym} 320 30 0 1 {name=l51 lab=midb}
C {lab_pin.sym} 320 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 70 0 1 {name=l53 lab=midb}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=g1p}
C {lab_pin.sym} 320 130 0 1 {name=l55 lab=hm}
C {lab_pin.sym} 320 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l57 lab=rfm}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=g2m}
C {lab_pin.sym} 620 30 0 1 {name=l59 lab=midc}
C {lab_pin.sym} 620 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 1 {name=l61 lab=midc}
C {lab_pin.sym} 580 100 0 0 {name=l62 lab=g1m}
C {lab_pin.sym} 620 130 0 1 {name=l63 lab=hp}
C {lab_pin.sym} 620 100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l65 lab=rfp}
C {lab_pin.sym} 880 0 0 0 {name=l66 lab=g2m}
C {lab_pin.sym} 920 30 0 1 {name=l67 lab=midd}
C {lab_pin.sym} 920 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 70 0 1 {name=l69 lab=midd}
C {lab_pin.sym} 880 100 0 0 {name=l70 lab=g1m}
C {lab_pin.sym} 920 130 0 1 {name=l71 lab=hm}
C {lab_pin.sym} 920 100 0 1 {name=l72 lab=vss}
T {Half-size dummies on the hold side} -200 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MYHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 290 0 1 {name=l73 lab=hp}
C {lab_pin.sym} -20 320 0 0 {name=l74 lab=d1p}
C {lab_pin.sym} 20 350 0 1 {name=l75 lab=hp}
C {lab_pin.sym} 20 320 0 1 {name=l76 lab=vss}
T {cancels the injection of G1 switches} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MYHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 290 0 1 {name=l77 lab=hp}
C {lab_pin.sym} 280 320 0 0 {name=l78 lab=d1m}
C {lab_pin.sym} 320 350 0 1 {name=l79 lab=hp}
C {lab_pin.sym} 320 320 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MYHM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 290 0 1 {name=l81 lab=hm}
C {lab_pin.sym} 580 320 0 0 {name=l82 lab=d1p}
C {lab_pin.sym} 620 350 0 1 {name=l83 lab=hm}
C {lab_pin.sym} 620 320 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MYHM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 290 0 1 {name=l85 lab=hm}
C {lab_pin.sym} 880 320 0 0 {name=l86 lab=d1m}
C {lab_pin.sym} 920 350 0 1 {name=l87 lab=hm}
C {lab_pin.sym} 920 320 0 1 {name=l88 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p89 lab=d1p}
C {ipin.sym} -400 -480 0 0 {name=p90 lab=d2p}
C {ipin.sym} -400 -460 0 0 {name=p91 lab=d1m}
C {ipin.sym} -400 -440 0 0 {name=p92 lab=d2m}
C {iopin.sym} -400 -420 0 0 {name=p93 lab=rfp}
C {iopin.sym} -400 -400 0 0 {name=p94 lab=rfm}
C {iopin.sym} -400 -380 0 0 {name=p95 lab=hp}
C {iopin.sym} -400 -360 0 0 {name=p96 lab=hm}
C {iopin.sym} -400 -340 0 0 {name=p97 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p98 lab=vss}
