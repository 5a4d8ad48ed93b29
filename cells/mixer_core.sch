v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Tuned cascode drivers, one differential pair per gate} -200 -1260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1140 0 0 {name=CI1P model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -1170 0 1 {name=l1 lab=d1p}
C {lab_pin.sym} 0 -1110 0 1 {name=l2 lab=b1p}
T {100 fF, 10 x the pair gate} 40 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1020 0 0 {name=MN1P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -1050 0 1 {name=l3 lab=c1p}
C {lab_pin.sym} 20 -990 0 1 {name=l4 lab=s1}
C {lab_pin.sym} -20 -1020 0 0 {name=l5 lab=b1p}
C {lab_pin.sym} 20 -1020 0 1 {name=l6 lab=vss}
T {8 um, full swing at ss} 60 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MC1P l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -930 0 1 {name=l7 lab=o1p}
C {lab_pin.sym} 20 -870 0 1 {name=l8 lab=c1p}
C {lab_pin.sym} -20 -900 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -900 0 1 {name=l10 lab=vss}
T {16 um, holds the pair drain low} 60 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -780 0 0 {name=CT1P model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -810 0 1 {name=l11 lab=o1p}
C {lab_pin.sym} 120 -750 0 1 {name=l12 lab=vss}
T {40 fF, tunes 5 nH to 8 GHz with the bus} 160 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -640 0 0 {name=CC1P model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=l13 lab=g1p}
C {lab_pin.sym} 120 -610 0 1 {name=l14 lab=o1p}
T {60 fF, 4 x the bus} 160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -1140 0 0 {name=CI2P model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -1170 0 1 {name=l15 lab=d2p}
C {lab_pin.sym} 400 -1110 0 1 {name=l16 lab=b2p}
T {100 fF, 10 x the pair gate} 440 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1020 0 0 {name=MN2P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -1050 0 1 {name=l17 lab=c2p}
C {lab_pin.sym} 420 -990 0 1 {name=l18 lab=s2}
C {lab_pin.sym} 380 -1020 0 0 {name=l19 lab=b2p}
C {lab_pin.sym} 420 -1020 0 1 {name=l20 lab=vss}
T {8 um, full swing at ss} 460 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MC2P l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -930 0 1 {name=l21 lab=o2p}
C {lab_pin.sym} 420 -870 0 1 {name=l22 lab=c2p}
C {lab_pin.sym} 380 -900 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -900 0 1 {name=l24 lab=vss}
T {16 um, holds the pair drain low} 460 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -780 0 0 {name=CT2P model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -810 0 1 {name=l25 lab=o2p}
C {lab_pin.sym} 520 -750 0 1 {name=l26 lab=vss}
T {40 fF, tunes 5 nH to 8 GHz with the bus} 560 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -640 0 0 {name=CC2P model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=l27 lab=g2p}
C {lab_pin.sym} 520 -610 0 1 {name=l28 lab=o2p}
T {60 fF, 4 x the bus} 560 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -1140 0 0 {name=CI1M model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -1170 0 1 {name=l29 lab=d1m}
C {lab_pin.sym} 800 -1110 0 1 {name=l30 lab=b1m}
T {100 fF, 10 x the pair gate} 840 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1020 0 0 {name=MN1M l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -1050 0 1 {name=l31 lab=c1m}
C {lab_pin.sym} 820 -990 0 1 {name=l32 lab=s1}
C {lab_pin.sym} 780 -1020 0 0 {name=l33 lab=b1m}
C {lab_pin.sym} 820 -1020 0 1 {name=l34 lab=vss}
T {8 um, full swing at ss} 860 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=MC1M l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -930 0 1 {name=l35 lab=o1m}
C {lab_pin.sym} 820 -870 0 1 {name=l36 lab=c1m}
C {lab_pin.sym} 780 -900 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 820 -900 0 1 {name=l38 lab=vss}
T {16 um, holds the pair drain low} 860 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -780 0 0 {name=CT1M model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -810 0 1 {name=l39 lab=o1m}
C {lab_pin.sym} 920 -750 0 1 {name=l40 lab=vss}
T {40 fF, tunes 5 nH to 8 GHz with the bus} 960 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -640 0 0 {name=CC1M model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=l41 lab=g1m}
C {lab_pin.sym} 920 -610 0 1 {name=l42 lab=o1m}
T {60 fF, 4 x the bus} 960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -1140 0 0 {name=CI2M model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -1170 0 1 {name=l43 lab=d2m}
C {lab_pin.sym} 1200 -1110 0 1 {name=l44 lab=b2m}
T {100 fF, 10 x the pair gate} 1240 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1020 0 0 {name=MN2M l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -1050 0 1 {name=l45 lab=c2m}
C {lab_pin.sym} 1220 -990 0 1 {name=l46 lab=s2}
C {lab_pin.sym} 1180 -1020 0 0 {name=l47 lab=b2m}
C {lab_pin.sym} 1220 -1020 0 1 {name=l48 lab=vss}
T {8 um, full swing at ss} 1260 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=MC2M l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -930 0 1 {name=l49 lab=o2m}
C {lab_pin.sym} 1220 -870 0 1 {name=l50 lab=c2m}
C {lab_pin.sym} 1180 -900 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 -900 0 1 {name=l52 lab=vss}
T {16 um, holds the pair drain low} 1260 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -780 0 0 {name=CT2M model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -810 0 1 {name=l53 lab=o2m}
C {lab_pin.sym} 1320 -750 0 1 {name=l54 lab=vss}
T {40 fF, tunes 5 nH to 8 GHz with the bus} 1360 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 -640 0 0 {name=CC2M model=cap_cmim w=6.27e-6 l=6.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 1 {name=l55 lab=g2m}
C {lab_pin.sym} 1320 -610 0 1 {name=l56 lab=o2m}
T {60 fF, 4 x the bus} 1360 -650 0 0 0.2 0.2 {}
T {Tails, mirrored from nstarve} 1700 -1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1120 0 0 {name=MT1 l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -1150 0 1 {name=l57 lab=s1}
C {lab_pin.sym} 1720 -1090 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1680 -1120 0 0 {name=l59 lab=nstarve}
C {lab_pin.sym} 1720 -1120 0 1 {name=l60 lab=vss}
T {16 x the diode of amplitude_loop} 1760 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -980 0 0 {name=MT2 l=0.26u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=6.68p ad=6.08p ps=42.68u pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -1010 0 1 {name=l61 lab=s2}
C {lab_pin.sym} 1720 -950 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1680 -980 0 0 {name=l63 lab=nstarve}
C {lab_pin.sym} 1720 -980 0 1 {name=l64 lab=vss}
T {16 x the diode of amplitude_loop} 1760 -990 0 0 0.2 0.2 {}
T {The coils from o1p..o2m to vdd and the bias of b1p..b2m are outside the core} -200 -540 0 0 0.2 0.2 {}
T {Gate buses are AC-coupled, their DC level comes from gate_bias} -200 -500 0 0 0.2 0.2 {}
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
C {ipin.sym} -600 -1240 0 0 {name=p1 lab=d1p}
C {ipin.sym} -600 -1220 0 0 {name=p2 lab=d2p}
C {ipin.sym} -600 -1200 0 0 {name=p3 lab=d1m}
C {ipin.sym} -600 -1180 0 0 {name=p4 lab=d2m}
C {iopin.sym} -600 -1160 0 0 {name=p5 lab=b1p}
C {iopin.sym} -600 -1140 0 0 {name=p6 lab=b2p}
C {iopin.sym} -600 -1120 0 0 {name=p7 lab=b1m}
C {iopin.sym} -600 -1100 0 0 {name=p8 lab=b2m}
C {ipin.sym} -600 -1080 0 0 {name=p9 lab=nstarve}
C {iopin.sym} -600 -1060 0 0 {name=p10 lab=o1p}
C {iopin.sym} -600 -1040 0 0 {name=p11 lab=o2p}
C {iopin.sym} -600 -1020 0 0 {name=p12 lab=o1m}
C {iopin.sym} -600 -1000 0 0 {name=p13 lab=o2m}
C {iopin.sym} -600 -980 0 0 {name=p14 lab=g1p}
C {iopin.sym} -600 -960 0 0 {name=p15 lab=g2p}
C {iopin.sym} -600 -940 0 0 {name=p16 lab=g1m}
C {iopin.sym} -600 -920 0 0 {name=p17 lab=g2m}
C {iopin.sym} -600 -900 0 0 {name=p18 lab=rfp}
C {iopin.sym} -600 -880 0 0 {name=p19 lab=rfm}
C {iopin.sym} -600 -860 0 0 {name=p20 lab=hp}
C {iopin.sym} -600 -840 0 0 {name=p21 lab=hm}
C {iopin.sym} -600 -820 0 0 {name=p22 lab=vdd}
C {iopin.sym} -600 -800 0 0 {name=p23 lab=vss}
