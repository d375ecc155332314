v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -200 1300 -200 {}
T {cmp_mux.sch  comparator input selector} -200 -190 0 0 0.6 0.6 {}
L 4 -200 -140 1300 -140 {}
C {lv_nmos.sym} 180 200 0 0 {name=M1p_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm into the comparator gates only"}
C {lv_pmos.sym} 500 200 2 1 {name=M1p_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 180 620 0 0 {name=M1n_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm into the comparator gates only"}
C {lv_pmos.sym} 500 620 2 1 {name=M1n_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 880 200 0 0 {name=M2p_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm into the comparator gates only"}
C {lv_pmos.sym} 1200 200 2 1 {name=M2p_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 880 620 0 0 {name=M2n_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm into the comparator gates only"}
C {lv_pmos.sym} 1200 620 2 1 {name=M2n_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
N 200 200 210 200 {}
N 210 200 210 160 {}
C {lab_pin.sym} 210 160 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 520 200 530 200 {}
N 530 200 530 240 {}
C {lab_pin.sym} 530 240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 200 0 0 {name=l3 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 480 200 0 0 {name=l4 sig_type=std_logic lab=CALB}
N -200 260 200 260 {}
N 200 260 520 260 {}
N 200 230 200 260 {}
N 520 230 520 260 {}
C {ipin.sym} -200 260 0 0 {name=p5 lab=X1P}
N 900 200 910 200 {}
N 910 200 910 160 {}
C {lab_pin.sym} 910 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 1220 200 1230 200 {}
N 1230 200 1230 240 {}
C {lab_pin.sym} 1230 240 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l8 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1180 200 0 0 {name=l9 sig_type=std_logic lab=CALD}
N -200 320 900 320 {}
N 900 320 1220 320 {}
N 900 230 900 320 {}
N 1220 230 1220 320 {}
C {ipin.sym} -200 320 0 0 {name=p10 lab=X2P}
N 200 100 1220 100 {}
N 1220 100 1600 100 {}
N 200 100 200 170 {}
N 520 100 520 170 {}
N 900 100 900 170 {}
N 1220 100 1220 170 {}
C {opin.sym} 1600 100 0 0 {name=p11 lab=OUTP}
T {OUTP follows X1P while CALD is high (calibration)} 1580 70 0 1 0.2 0.2 {}
T {OUTP follows X2P while CALB is high (conversion)} 1580 340 0 1 0.2 0.2 {}
N 200 620 210 620 {}
N 210 620 210 580 {}
C {lab_pin.sym} 210 580 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 520 620 530 620 {}
N 530 620 530 660 {}
C {lab_pin.sym} 530 660 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 620 0 0 {name=l14 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 480 620 0 0 {name=l15 sig_type=std_logic lab=CALB}
N -200 680 200 680 {}
N 200 680 520 680 {}
N 200 650 200 680 {}
N 520 650 520 680 {}
C {ipin.sym} -200 680 0 0 {name=p16 lab=X1N}
N 900 620 910 620 {}
N 910 620 910 580 {}
C {lab_pin.sym} 910 580 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1220 620 1230 620 {}
N 1230 620 1230 660 {}
C {lab_pin.sym} 1230 660 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 620 0 0 {name=l19 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1180 620 0 0 {name=l20 sig_type=std_logic lab=CALD}
N -200 740 900 740 {}
N 900 740 1220 740 {}
N 900 650 900 740 {}
N 1220 650 1220 740 {}
C {ipin.sym} -200 740 0 0 {name=p21 lab=X2N}
N 200 520 1220 520 {}
N 1220 520 1600 520 {}
N 200 520 200 590 {}
N 520 520 520 590 {}
N 900 520 900 590 {}
N 1220 520 1220 590 {}
C {opin.sym} 1600 520 0 0 {name=p22 lab=OUTN}
T {OUTN follows X1N while CALD is high (calibration)} 1580 490 0 1 0.2 0.2 {}
T {OUTN follows X2N while CALB is high (conversion)} 1580 760 0 1 0.2 0.2 {}
T {Every input and output sits near VCMO (0.60 V).} -200 1000 0 0 0.2 0.2 {}
C {ipin.sym} -200 920 0 0 {name=p23 lab=CALD}
C {ipin.sym} -200 960 0 0 {name=p24 lab=CALB}
C {iopin.sym} 1600 920 0 0 {name=p25 lab=VDD}
C {iopin.sym} 1600 960 0 0 {name=p26 lab=VSS}
