v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Pair input level} -200 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPB l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.4p ps=41.36u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l2 lab=dtop}
C {lab_pin.sym} -20 160 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=vdd}
T {50 uA from the pbias mirror} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=RLV w=1e-6 l=16.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 130 0 1 {name=l5 lab=dtop}
C {lab_pin.sym} 300 190 0 1 {name=l6 lab=dbias}
T {lifts the level for the tail headroom} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=dbias}
C {lab_pin.sym} 620 190 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l9 lab=dbias}
C {lab_pin.sym} 620 160 0 1 {name=l10 lab=vss}
T {tracks the pair's Vgs} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=CDB model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 1 {name=l11 lab=dtop}
C {lab_pin.sym} 900 190 0 1 {name=l12 lab=vss}
T {0.3 pF} 960 150 0 0 0.2 0.2 {}
T {Input bias, 20 k each} -200 240 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=RB1P w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l13 lab=dtop}
C {lab_pin.sym} 0 350 0 1 {name=l14 lab=b1p}
T {above the 100 fF coupling corner} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 320 0 0 {name=RB2P w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 290 0 1 {name=l15 lab=dtop}
C {lab_pin.sym} 300 350 0 1 {name=l16 lab=b2p}
C {sg13g2_pr/rhigh.sym} 600 320 0 0 {name=RB1M w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 290 0 1 {name=l17 lab=dtop}
C {lab_pin.sym} 600 350 0 1 {name=l18 lab=b1m}
C {sg13g2_pr/rhigh.sym} 900 320 0 0 {name=RB2M w=0.5e-6 l=6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 290 0 1 {name=l19 lab=dtop}
C {lab_pin.sym} 900 350 0 1 {name=l20 lab=b2m}
T {Window interpolation} -200 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CMP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l21 lab=lb}
C {lab_pin.sym} 0 510 0 1 {name=l22 lab=b2p}
T {20 fF, buffer phase into the G2 input} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 480 0 0 {name=CMM model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 450 0 1 {name=l23 lab=la}
C {lab_pin.sym} 300 510 0 1 {name=l24 lab=b2m}
T {mirror of CMP} 360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=CSP model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 1 {name=l25 lab=b2p}
C {lab_pin.sym} 600 510 0 1 {name=l26 lab=vss}
T {16 fF, G2 drive near G1's} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 480 0 0 {name=CSM model=cap_cmim w=3.21e-6 l=3.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 450 0 1 {name=l27 lab=b2m}
C {lab_pin.sym} 900 510 0 1 {name=l28 lab=vss}
T {mirror of CSP} 960 470 0 0 0.2 0.2 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=pbias}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=la}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=lb}
C {iopin.sym} -600 -740 0 0 {name=p4 lab=b1p}
C {iopin.sym} -600 -720 0 0 {name=p5 lab=b2p}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=b1m}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=b2m}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
