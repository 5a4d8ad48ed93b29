v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=lo}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=other}
C {opin.sym} -250 -400 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -350 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=R1 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 3 0 {name=l1 sig_type=std_logic lab=lo}
C {lab_pin.sym} -400 -70 1 0 {name=l2 sig_type=std_logic lab=ac_ground}
T {50 ohm LO termination} -340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 100 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 70 3 0 {name=l3 sig_type=std_logic lab=ac_ground}
C {lab_pin.sym} -400 130 1 0 {name=l4 sig_type=std_logic lab=vss}
T {local AC ground, 5 ohm at 8 GHz} -340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -250 100 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 70 3 0 {name=l5 sig_type=std_logic lab=ac_ground}
C {lab_pin.sym} -250 130 1 0 {name=l6 sig_type=std_logic lab=vss}
T {DC path for the pin, 5 k} -190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -250 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -280 3 0 {name=l7 sig_type=std_logic lab=lo}
C {lab_pin.sym} -100 -220 1 0 {name=l8 sig_type=std_logic lab=gate1}
T {coupling, 13x the gate load} -40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=R3 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 3 0 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 100 -220 1 0 {name=l10 sig_type=std_logic lab=gate1}
T {self-bias 10.5 k, loop pole 10 MHz} 160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=24u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=5.28p ad=4.56p ps=33.2u pd=27.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l12 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 -70 2 0 {name=l13 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -100 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {most gain the 50 ohm source can drive} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.65p ad=1.9p ps=17.12u pd=11.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 2 0 {name=l15 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 100 0 0 {name=l16 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 20 130 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l18 sig_type=std_logic lab=vss}
T {most gain the 50 ohm source can drive} 70 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 3 0 {name=l19 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 300 -220 1 0 {name=l20 sig_type=std_logic lab=gate2}
T {coupling, 8x the gate load} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -250 0 0 {name=R4 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -280 3 0 {name=l21 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 500 -220 1 0 {name=l22 sig_type=std_logic lab=gate2}
T {self-bias 10.5 k, recentres for duty cycle} 560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M4 l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l24 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 420 -70 2 0 {name=l25 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 -100 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {light load on stage 1} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=0.95p ps=11.36u pd=5.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 70 2 0 {name=l27 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 100 0 0 {name=l28 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 420 130 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 2 0 {name=l30 sig_type=std_logic lab=vss}
T {light load on stage 1} 470 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M6 l=0.13u w=12u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=2.64p ad=2.64p ps=16.6u pd=16.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -130 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l32 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 -70 2 0 {name=l33 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 820 -100 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {fanout 1, squares up} 870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=0.95p ps=11.36u pd=5.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 70 2 0 {name=l35 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 780 100 0 0 {name=l36 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 130 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 2 0 {name=l38 sig_type=std_logic lab=vss}
T {fanout 1, squares up} 870 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M8 l=0.13u w=21u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=4.778p ad=3.99p ps=29.89u pd=24.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l40 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1220 -70 2 0 {name=l41 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1220 -100 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {predriver, fanout 1.8} 1270 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M7 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.385p ad=1.71p ps=15.62u pd=10.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 70 2 0 {name=l43 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1180 100 0 0 {name=l44 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1220 130 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 2 0 {name=l46 sig_type=std_logic lab=vss}
T {predriver, fanout 1.8} 1270 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M10 l=0.13u w=37u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X as=7.4p ad=7.4p ps=45.47u pd=45.47u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -130 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l48 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1620 -70 2 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -100 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {driver for the 62 fF delay stage load} 1670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M9 l=0.13u w=16u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=3.84p ad=3.04p ps=24.21u pd=18.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 70 2 0 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 100 0 0 {name=l52 sig_type=std_logic lab=stage4}
C {lab_pin.sym} 1620 130 2 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 100 2 0 {name=l54 sig_type=std_logic lab=vss}
T {driver for the 62 fF delay stage load} 1670 140 0 0 0.2 0.2 {}
T {Keeper from the opposite phase} 1900 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MKP l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=1.53p ad=1.26p ps=12.2u pd=5.06u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -130 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l56 sig_type=std_logic lab=other}
C {lab_pin.sym} 2020 -70 2 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 -100 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {a quarter of the driver, holds out opposite to the other phase} 2070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MKN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.56p ps=9.36u pd=2.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 70 2 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 100 0 0 {name=l60 sig_type=std_logic lab=other}
C {lab_pin.sym} 2020 130 2 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 2 0 {name=l62 sig_type=std_logic lab=vss}
