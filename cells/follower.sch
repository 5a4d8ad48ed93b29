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
T {Level shift} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -340 0 0 {name=MP0 l=0.5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=7.2p ad=7.2p ps=41.44u pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -370 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -340 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} -80 -310 0 1 {name=l3 lab=shift}
C {lab_pin.sym} -80 -340 0 1 {name=l4 lab=vdd}
T {1.5x the bias diode (75 uA)} -40 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MP1 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -230 0 1 {name=l5 lab=shift}
C {lab_pin.sym} -120 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -80 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -200 0 1 {name=l8 lab=shift}
T {30 um2 for offset, wide for a shift near 0.5 V} -40 -250 0 0 0.2 0.2 {}
T {MP1 sits in an n-well of its own tied to its source, so body effect does not lower its gain.
Its shift puts the hold range of -0.05 to 0.30 V inside the input range of MN5 and MN6 at ss, 1.08 V.} -200 -100 0 0 0.2 0.2 {}
T {Bias} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 0 {name=MP2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -340 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 520 -310 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 520 -340 0 1 {name=l12 lab=vdd}
T {matches the bias diode (50 uA)} 560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MN3 l=1u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=vss}
T {diode for the nMOS mirrors, long for accuracy} 560 -250 0 0 0.2 0.2 {}
T {Input stage} 1000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -340 0 0 {name=MP7 l=0.25u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -340 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 920 -310 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 920 -340 0 1 {name=l20 lab=vdd}
T {20 um2 for offset, wide for a low drop at 1.08 V} 960 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -340 0 0 {name=MP8 l=0.25u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 -340 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1320 -310 0 1 {name=l23 lab=stage1}
C {lab_pin.sym} 1320 -340 0 1 {name=l24 lab=vdd}
T {matches MP7} 1360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MN5 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=inm}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=vss}
T {40 um2 for offset, weak inversion for headroom} 960 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MN6 l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -230 0 1 {name=l29 lab=stage1}
C {lab_pin.sym} 1280 -200 0 0 {name=l30 lab=shift}
C {lab_pin.sym} 1320 -170 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1320 -200 0 1 {name=l32 lab=vss}
T {matches MN5} 1360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=MN4 l=1u w=10u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -90 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1080 -60 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1120 -30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 -60 0 1 {name=l36 lab=vss}
T {3x MN3 (150 uA)} 1160 -110 0 0 0.2 0.2 {}
T {Output stage} 1700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -340 0 0 {name=MP9 l=0.13u w=80u ng=8 m=6 model=sg13_lv_pmos spiceprefix=X as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 -340 0 0 {name=l38 lab=stage1}
C {lab_pin.sym} 1820 -310 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1820 -340 0 1 {name=l40 lab=vdd}
T {450 uA, short and wide so stage1 stays near the mirror level} 1860 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MN10 l=1u w=10u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -230 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1780 -200 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 1820 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l44 lab=vss}
T {9x MN3 (450 uA)} 1860 -250 0 0 0.2 0.2 {}
T {Compensation} 1700 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 220 0 0 {name=RZ w=1e-6 l=2.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 190 0 1 {name=l45 lab=stage1}
C {lab_pin.sym} 1800 250 0 1 {name=l46 lab=nz}
T {about 710 ohm, left half plane zero above the unity-gain frequency} 1860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 360 0 0 {name=CC model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 330 0 1 {name=l47 lab=nz}
C {lab_pin.sym} 1800 390 0 1 {name=l48 lab=out}
T {about 0.8 pF, sets the unity-gain frequency with MN5 and MN6} 1860 310 0 0 0.2 0.2 {}
