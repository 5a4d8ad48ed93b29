v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-mode sense} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MFP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=fp}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -460 0 0 {name=l3 lab=hp}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=fp}
T {bulk at source, 10 uA} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -460 0 0 {name=MFM l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -490 0 1 {name=l5 lab=fm}
C {lab_pin.sym} 470 -430 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 430 -460 0 0 {name=l7 lab=hm}
C {lab_pin.sym} 470 -460 0 1 {name=l8 lab=fm}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -460 0 0 {name=MFR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -490 0 1 {name=l9 lab=fr}
C {lab_pin.sym} 920 -430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 880 -460 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 920 -460 0 1 {name=l12 lab=fr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -460 0 0 {name=MFBP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 -490 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1370 -430 0 1 {name=l14 lab=fp}
C {lab_pin.sym} 1330 -460 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1370 -460 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -460 0 0 {name=MFBM l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -490 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1820 -430 0 1 {name=l18 lab=fm}
C {lab_pin.sym} 1780 -460 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1820 -460 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -460 0 0 {name=MFBR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2270 -490 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2270 -430 0 1 {name=l22 lab=fr}
C {lab_pin.sym} 2230 -460 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 2270 -460 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RAP w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l25 lab=fp}
C {lab_pin.sym} 0 -270 0 1 {name=l26 lab=fc}
T {averages fp and fm, keeps the IF swing out of the sensed level} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 -300 0 0 {name=RAM w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -330 0 1 {name=l27 lab=fm}
C {lab_pin.sym} 450 -270 0 1 {name=l28 lab=fc}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MNH l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.68p ps=9.36u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 920 -270 0 1 {name=l30 lab=tailh}
C {lab_pin.sym} 880 -300 0 0 {name=l31 lab=fc}
C {lab_pin.sym} 920 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -300 0 0 {name=MNV l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.68p ps=9.36u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 -330 0 1 {name=l33 lab=ctl}
C {lab_pin.sym} 1370 -270 0 1 {name=l34 lab=tailv}
C {lab_pin.sym} 1330 -300 0 0 {name=l35 lab=fr}
C {lab_pin.sym} 1370 -300 0 1 {name=l36 lab=vss}
T {vcm side, drives ctl} 1410 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -300 0 0 {name=RDH w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l37 lab=tailh}
C {lab_pin.sym} 1800 -270 0 1 {name=l38 lab=tail}
T {about 9 k, widens the linear range} 1860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2250 -300 0 0 {name=RDV w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 -330 0 1 {name=l39 lab=tailv}
C {lab_pin.sym} 2250 -270 0 1 {name=l40 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MNT l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=17.36u pd=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -170 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 20 -110 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -20 -140 0 0 {name=l43 lab=tref}
C {lab_pin.sym} 20 -140 0 1 {name=l44 lab=vss}
T {17 uA tail} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -140 0 0 {name=MTB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 470 -110 0 1 {name=l46 lab=tref}
C {lab_pin.sym} 430 -140 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 470 -140 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=MTD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -170 0 1 {name=l49 lab=tref}
C {lab_pin.sym} 920 -110 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 880 -140 0 0 {name=l51 lab=tref}
C {lab_pin.sym} 920 -140 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -140 0 0 {name=MPD l=0.8u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.02p ps=13.36u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 -170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1370 -110 0 1 {name=l54 lab=mirror}
C {lab_pin.sym} 1330 -140 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 1370 -140 0 1 {name=l56 lab=vdd}
T {about the density of MSP at 30 uA} 1410 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -140 0 0 {name=MPO l=0.8u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.02p ps=13.36u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1820 -110 0 1 {name=l58 lab=ctl}
C {lab_pin.sym} 1780 -140 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 1820 -140 0 1 {name=l60 lab=vdd}
T {Hold sources} -200 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MSP l=1.4u w=48u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=9.792p ad=9.792p ps=59.64u pd=59.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 110 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l62 lab=srcp}
C {lab_pin.sym} -20 140 0 0 {name=l63 lab=ctl}
C {lab_pin.sym} 20 140 0 1 {name=l64 lab=vdd}
T {sized for the hold offset} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 140 0 0 {name=MSM l=1.4u w=48u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=9.792p ad=9.792p ps=59.64u pd=59.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 470 170 0 1 {name=l66 lab=srcm}
C {lab_pin.sym} 430 140 0 0 {name=l67 lab=ctl}
C {lab_pin.sym} 470 140 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 140 0 0 {name=MCP l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 110 0 1 {name=l69 lab=srcp}
C {lab_pin.sym} 920 170 0 1 {name=l70 lab=casp}
C {lab_pin.sym} 880 140 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l72 lab=vdd}
T {cascode, gate at vss} 960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 140 0 0 {name=MCM l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 110 0 1 {name=l73 lab=srcm}
C {lab_pin.sym} 1370 170 0 1 {name=l74 lab=casm}
C {lab_pin.sym} 1330 140 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1370 140 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 140 0 0 {name=MXP l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 110 0 1 {name=l77 lab=casp}
C {lab_pin.sym} 1820 170 0 1 {name=l78 lab=hp}
C {lab_pin.sym} 1780 140 0 0 {name=l79 lab=clamp}
C {lab_pin.sym} 1820 140 0 1 {name=l80 lab=vss}
T {triode in normal operation} 1860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 140 0 0 {name=MXM l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2270 110 0 1 {name=l81 lab=casm}
C {lab_pin.sym} 2270 170 0 1 {name=l82 lab=hm}
C {lab_pin.sym} 2230 140 0 0 {name=l83 lab=clamp}
C {lab_pin.sym} 2270 140 0 1 {name=l84 lab=vss}
T {Clamp bias} -200 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MXB l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l86 lab=clamp}
C {lab_pin.sym} -20 420 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 20 420 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 420 0 0 {name=MXD l=0.26u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 390 0 1 {name=l89 lab=clamp}
C {lab_pin.sym} 470 450 0 1 {name=l90 lab=clampl}
C {lab_pin.sym} 430 420 0 0 {name=l91 lab=clamp}
C {lab_pin.sym} 470 420 0 1 {name=l92 lab=vss}
T {density of MXP at 30 uA} 510 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 420 0 0 {name=RXD w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 390 0 1 {name=l93 lab=clampl}
C {lab_pin.sym} 900 450 0 1 {name=l94 lab=vcm}
T {poly, keeps the clamp knee 0.12 V above vcm at every corner} 960 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 420 0 0 {name=CX model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 390 0 1 {name=l95 lab=clamp}
C {lab_pin.sym} 1350 450 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=MXS l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08p ad=2.72p ps=26.04u pd=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 390 0 1 {name=l97 lab=vcm}
C {lab_pin.sym} 1820 450 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1780 420 0 0 {name=l99 lab=bleed}
C {lab_pin.sym} 1820 420 0 1 {name=l100 lab=vss}
T {returns the MXB current from vcm} 1860 410 0 0 0.2 0.2 {}
T {Windup limit} -200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MLR l=1.4u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l102 lab=limit}
C {lab_pin.sym} -20 700 0 0 {name=l103 lab=limit}
C {lab_pin.sym} 20 700 0 1 {name=l104 lab=vdd}
T {half an MSP finger at 10 uA} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=MLS l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 670 0 1 {name=l105 lab=limit}
C {lab_pin.sym} 470 730 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 430 700 0 0 {name=l107 lab=nstarve}
C {lab_pin.sym} 470 700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MLB l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=l110 lab=kick}
C {lab_pin.sym} 880 700 0 0 {name=l111 lab=pbias}
C {lab_pin.sym} 920 700 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 700 0 0 {name=MLD l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 670 0 1 {name=l113 lab=kick}
C {lab_pin.sym} 1370 730 0 1 {name=l114 lab=limit}
C {lab_pin.sym} 1330 700 0 0 {name=l115 lab=kick}
C {lab_pin.sym} 1370 700 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MLK l=0.26u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 670 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1820 730 0 1 {name=l118 lab=ctl}
C {lab_pin.sym} 1780 700 0 0 {name=l119 lab=kick}
C {lab_pin.sym} 1820 700 0 1 {name=l120 lab=vss}
T {bounds the windup of ctl} 1860 690 0 0 0.2 0.2 {}
T {Bleed sinks} -200 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MBR l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 950 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1010 0 1 {name=l122 lab=bleed}
C {lab_pin.sym} -20 980 0 0 {name=l123 lab=pbias}
C {lab_pin.sym} 20 980 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 980 0 0 {name=MBD l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 950 0 1 {name=l125 lab=bleed}
C {lab_pin.sym} 470 1010 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 430 980 0 0 {name=l127 lab=bleed}
C {lab_pin.sym} 470 980 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 950 0 1 {name=l129 lab=hp}
C {lab_pin.sym} 920 1010 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 880 980 0 0 {name=l131 lab=bleed}
C {lab_pin.sym} 920 980 0 1 {name=l132 lab=vss}
T {weak inversion, under 1 uA} 960 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 980 0 0 {name=MBM l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 950 0 1 {name=l133 lab=hm}
C {lab_pin.sym} 1370 1010 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1330 980 0 0 {name=l135 lab=bleed}
C {lab_pin.sym} 1370 980 0 1 {name=l136 lab=vss}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=hp}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=hm}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=vcm}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=pbias}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=nstarve}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=vss}
