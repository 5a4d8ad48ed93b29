v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Last drivers} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MD1PP l=0.13u w=5.06u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7204p ad=0.8602p ps=11.48u pd=5.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=o1p}
C {lab_pin.sym} -20 -460 0 0 {name=l3 lab=d1p}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
T {fan-out 0.8 into the bus} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MD1PN l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -390 0 1 {name=l5 lab=o1p}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 -360 0 0 {name=l7 lab=d1p}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=vss}
T {p/n 2.2, equal edges} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -260 0 0 {name=CC1P model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=l9 lab=g1p}
C {lab_pin.sym} 120 -230 0 1 {name=l10 lab=o1p}
T {40 fF, 3 x the bus} 160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=MD2PP l=0.13u w=5.06u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7204p ad=0.8602p ps=11.48u pd=5.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -490 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -430 0 1 {name=l12 lab=o2p}
C {lab_pin.sym} 280 -460 0 0 {name=l13 lab=d2p}
C {lab_pin.sym} 320 -460 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=MD2PN l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -390 0 1 {name=l15 lab=o2p}
C {lab_pin.sym} 320 -330 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 280 -360 0 0 {name=l17 lab=d2p}
C {lab_pin.sym} 320 -360 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 -260 0 0 {name=CC2P model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l19 lab=g2p}
C {lab_pin.sym} 420 -230 0 1 {name=l20 lab=o2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 0 {name=MD1MP l=0.13u w=5.06u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7204p ad=0.8602p ps=11.48u pd=5.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 -430 0 1 {name=l22 lab=o1m}
C {lab_pin.sym} 580 -460 0 0 {name=l23 lab=d1m}
C {lab_pin.sym} 620 -460 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -360 0 0 {name=MD1MN l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -390 0 1 {name=l25 lab=o1m}
C {lab_pin.sym} 620 -330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 580 -360 0 0 {name=l27 lab=d1m}
C {lab_pin.sym} 620 -360 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 -260 0 0 {name=CC1M model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l29 lab=g1m}
C {lab_pin.sym} 720 -230 0 1 {name=l30 lab=o1m}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MD2MP l=0.13u w=5.06u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7204p ad=0.8602p ps=11.48u pd=5.74u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -490 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -430 0 1 {name=l32 lab=o2m}
C {lab_pin.sym} 880 -460 0 0 {name=l33 lab=d2m}
C {lab_pin.sym} 920 -460 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -360 0 0 {name=MD2MN l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.782p ad=0.782p ps=5.28u pd=5.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -390 0 1 {name=l35 lab=o2m}
C {lab_pin.sym} 920 -330 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 880 -360 0 0 {name=l37 lab=d2m}
C {lab_pin.sym} 920 -360 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 -260 0 0 {name=CC2M model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l39 lab=g2m}
C {lab_pin.sym} 1020 -230 0 1 {name=l40 lab=o2m}
T {Gate buses are AC-coupled, their DC level comes from gate_bias} -200 -180 0 0 0.2 0.2 {}
T {Series pairs, G2 on the RF side} -200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l41 lab=rfp}
C {lab_pin.sym} 20 30 0 1 {name=l42 lab=mida}
C {lab_pin.sym} -20 0 0 0 {name=l43 lab=g2p}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=vss}
T {minimum L for the fastest turn-on} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l45 lab=mida}
C {lab_pin.sym} 20 150 0 1 {name=l46 lab=hp}
C {lab_pin.sym} -20 120 0 0 {name=l47 lab=g1p}
C {lab_pin.sym} 20 120 0 1 {name=l48 lab=vss}
T {2 um, gate load the driver can swing} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l49 lab=rfm}
C {lab_pin.sym} 320 30 0 1 {name=l50 lab=midb}
C {lab_pin.sym} 280 0 0 0 {name=l51 lab=g2p}
C {lab_pin.sym} 320 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 90 0 1 {name=l53 lab=midb}
C {lab_pin.sym} 320 150 0 1 {name=l54 lab=hm}
C {lab_pin.sym} 280 120 0 0 {name=l55 lab=g1p}
C {lab_pin.sym} 320 120 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l57 lab=rfm}
C {lab_pin.sym} 620 30 0 1 {name=l58 lab=midc}
C {lab_pin.sym} 580 0 0 0 {name=l59 lab=g2m}
C {lab_pin.sym} 620 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 90 0 1 {name=l61 lab=midc}
C {lab_pin.sym} 620 150 0 1 {name=l62 lab=hp}
C {lab_pin.sym} 580 120 0 0 {name=l63 lab=g1m}
C {lab_pin.sym} 620 120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.28p ad=0.68p ps=0.28u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l65 lab=rfp}
C {lab_pin.sym} 920 30 0 1 {name=l66 lab=midd}
C {lab_pin.sym} 880 0 0 0 {name=l67 lab=g2m}
C {lab_pin.sym} 920 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.28p ps=4.68u pd=0.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 90 0 1 {name=l69 lab=midd}
C {lab_pin.sym} 920 150 0 1 {name=l70 lab=hm}
C {lab_pin.sym} 880 120 0 0 {name=l71 lab=g1m}
C {lab_pin.sym} 920 120 0 1 {name=l72 lab=vss}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=d1p}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=d2p}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=d1m}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=d2m}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=g1p}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=g2p}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=g1m}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=g2m}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=rfp}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=rfm}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=hp}
C {iopin.sym} -600 -580 0 0 {name=p12 lab=hm}
C {iopin.sym} -600 -560 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -540 0 0 {name=p14 lab=vss}
