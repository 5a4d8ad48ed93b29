v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -280 0 0 {name=p2 lab=nstarve}
C {opin.sym} -400 -260 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 -240 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=rfp}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=rfm}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
T {Current references} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -340 0 0 {name=RI w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -370 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -200 -310 0 1 {name=l2 lab=nref}
T {about 850 ohm, keeps the iref pin a net of its own} -140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -160 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -190 0 1 {name=l3 lab=nref}
C {lab_pin.sym} -220 -160 0 0 {name=l4 lab=nref}
C {lab_pin.sym} -180 -130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -180 -160 0 1 {name=l6 lab=vss}
T {diode for 50 uA, long for mirror accuracy} -140 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MN2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -190 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 80 -160 0 0 {name=l8 lab=nref}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 120 -160 0 1 {name=l10 lab=vss}
T {matches MN1} 160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 0 {name=MP3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 80 -340 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 120 -310 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 120 -340 0 1 {name=l14 lab=vdd}
T {follower mirror unit, 50 uA} 160 -390 0 0 0.2 0.2 {}
T {Common mode} 500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -340 0 0 {name=R1 w=1e-6 l=44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -370 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 600 -310 0 1 {name=l16 lab=vcm}
T {about 11.4 kohm} 660 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R2 w=2e-6 l=14.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} 600 -170 0 1 {name=l18 lab=vss}
T {about 1.9 kohm, wide for the termination current} 660 -250 0 0 0.2 0.2 {}
T {vcm is about 0.17 V at 90 uA} 500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} 600 30 0 1 {name=l20 lab=vss}
T {about 10 pF decoupling} 660 -50 0 0 0.2 0.2 {}
T {RF terminations} 500 120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RTP w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l21 lab=rfp}
C {lab_pin.sym} 600 230 0 1 {name=l22 lab=vcm}
T {50 ohm with heads, 4 um wide for current and matching} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 340 0 0 {name=RTM w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 310 0 1 {name=l23 lab=rfm}
C {lab_pin.sym} 600 370 0 1 {name=l24 lab=vcm}
T {matches RTP} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MP4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 320 -310 0 1 {name=l27 lab=nstarve}
C {lab_pin.sym} 320 -340 0 1 {name=l28 lab=vdd}
T {matches MP3, 50 uA to the starving diode} 360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MN5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -190 0 1 {name=l29 lab=nstarve}
C {lab_pin.sym} 280 -160 0 0 {name=l30 lab=nstarve}
C {lab_pin.sym} 320 -130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l32 lab=vss}
T {unit for the 0.26 um starving devices} 360 -210 0 0 0.2 0.2 {}
