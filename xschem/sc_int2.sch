v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -200 1400 -200 {}
T {sc_int2.sch  second integrator switches and capacitors} -400 -190 0 0 0.6 0.6 {}
L 4 -400 -140 1400 -140 {}
C {lv_nmos.sym} -20 200 0 0 {name=Mxp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm, tau 5 ns on 1 pF"}
C {lv_pmos.sym} 280 200 2 1 {name=Mxp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} -20 1300 0 0 {name=Mxn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm, tau 5 ns on 1 pF"}
C {lv_pmos.sym} 280 1300 2 1 {name=Mxn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 580 200 0 0 {name=Map_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm, tau 5 ns on 1 pF"}
C {lv_pmos.sym} 880 200 2 1 {name=Map_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 580 1300 0 0 {name=Man_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm, tau 5 ns on 1 pF"}
C {lv_pmos.sym} 880 1300 2 1 {name=Man_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} -20 500 0 0 {name=Mbp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm rests Cs2b at VCMO"}
C {lv_pmos.sym} 280 500 2 1 {name=Mbp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} -20 1600 0 0 {name=Mbn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, TG 5.2 kOhm rests Cs2b at VCMO"}
C {lv_pmos.sym} 280 1600 2 1 {name=Mbn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 580 500 0 0 {name=Mrpp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.0001 on at VREFP, the pMOS passes it"}
C {lv_pmos.sym} 880 500 2 1 {name=Mrpp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 30 on at VREFP, 1.7 kOhm on 0.25 pF"}
C {lv_nmos.sym} 1180 500 0 0 {name=Mrpn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 11 on at VREFN, 1.4 kOhm on 0.25 pF"}
C {lv_pmos.sym} 1480 500 2 1 {name=Mrpn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 0.0005 on at VREFN, the nMOS passes it"}
C {lv_nmos.sym} 580 1600 0 0 {name=Mrnp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 11 on at VREFN, 1.4 kOhm on 0.25 pF"}
C {lv_pmos.sym} 880 1600 2 1 {name=Mrnp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 0.0005 on at VREFN, the nMOS passes it"}
C {lv_nmos.sym} 1180 1600 0 0 {name=Mrnn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.0001 on at VREFP, the pMOS passes it"}
C {lv_pmos.sym} 1480 1600 2 1 {name=Mrnn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 30 on at VREFP, 1.7 kOhm on 0.25 pF"}
C {sg13g2_pr/cap_cmim.sym} 1800 200 2 0 {name=Cap1 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2020 200 2 0 {name=Cap2 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2240 200 2 0 {name=Cap3 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2460 200 2 0 {name=Cap4 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 1300 2 0 {name=Can1 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2020 1300 2 0 {name=Can2 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2240 1300 2 0 {name=Can3 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2460 1300 2 0 {name=Can4 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 500 2 0 {name=Cbp model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 2 0 {name=Cbn model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {lv_nmos.sym} 2880 400 0 0 {name=Mcmp model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9.6 on at VCMI, 3.1 kOhm, tau 4 ns on 1.25 pF"}
C {lv_nmos.sym} 2880 1500 0 0 {name=Mcmn model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9.6 on at VCMI, 3.1 kOhm, tau 4 ns on 1.25 pF"}
C {lv_nmos.sym} 3180 400 0 0 {name=Msump model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9.6 on at VCMI, 3.1 kOhm, tau 4 ns on 1.25 pF"}
C {lv_nmos.sym} 3180 1500 0 0 {name=Msumn model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9.6 on at VCMI, 3.1 kOhm, tau 4 ns on 1.25 pF"}
C {sg13g2_pr/cap_cmim.sym} 3800 700 0 0 {name=Cip1 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4020 700 0 0 {name=Cip2 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4240 700 0 0 {name=Cip3 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4460 700 0 0 {name=Cip4 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 3800 1800 0 0 {name=Cin1 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4020 1800 0 0 {name=Cin2 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4240 1800 0 0 {name=Cin3 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4460 1800 0 0 {name=Cin4 model=cap_cmim spiceprefix=X w=12.9e-6 l=12.9e-6 m=1}
C {lv_nmos.sym} 3330 700 0 0 {name=Mrstp model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9.6 on, summing-node clamp, 3.1 kOhm"}
C {lv_nmos.sym} 3330 1800 0 0 {name=Mrstn model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9.6 on, summing-node clamp, 3.1 kOhm"}
C {lv_nmos.sym} 4580 930 0 0 {name=Mrq_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on, output short, the CMFB holds VCMO"}
C {lv_pmos.sym} 4840 930 2 1 {name=Mrq_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on, twice the nMOS width"}
N 0 200 10 200 {}
N 10 200 10 160 {}
C {lab_pin.sym} 10 160 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 300 200 310 200 {}
N 310 200 310 240 {}
C {lab_pin.sym} 310 240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 200 0 0 {name=l3 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 260 200 0 0 {name=l4 sig_type=std_logic lab=PH1SB}
N 600 200 610 200 {}
N 610 200 610 160 {}
C {lab_pin.sym} 610 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 900 200 910 200 {}
N 910 200 910 240 {}
C {lab_pin.sym} 910 240 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 200 0 0 {name=l7 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 860 200 0 0 {name=l8 sig_type=std_logic lab=PH2B}
N 0 100 2460 100 {}
N 0 100 0 170 {}
N 300 100 300 170 {}
N 600 100 600 170 {}
N 900 100 900 170 {}
C {ipin.sym} -400 300 0 0 {name=p9 lab=X1P}
N -400 300 0 300 {}
N 0 300 300 300 {}
N 0 230 0 300 {}
N 300 230 300 300 {}
N 600 230 600 300 {}
N 600 300 900 300 {}
N 900 300 900 230 {}
C {lab_pin.sym} 600 300 0 0 {name=l10 sig_type=std_logic lab=VCMO}
C {lab_wire.sym} 1300 100 0 0 {name=l11 sig_type=std_logic lab=ap}
T {x1 in ph1, VCMO (0.60 V) in ph2} 1320 75 0 0 0.2 0.2 {}
N 0 500 10 500 {}
N 10 500 10 460 {}
C {lab_pin.sym} 10 460 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 300 500 310 500 {}
N 310 500 310 540 {}
C {lab_pin.sym} 310 540 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 500 0 0 {name=l14 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 260 500 0 0 {name=l15 sig_type=std_logic lab=PH1B}
N 0 530 0 600 {}
N 0 600 300 600 {}
N 300 600 300 530 {}
C {lab_pin.sym} 0 600 0 0 {name=l16 sig_type=std_logic lab=VCMO}
N 600 500 610 500 {}
N 610 500 610 460 {}
C {lab_pin.sym} 610 460 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 900 500 910 500 {}
N 910 500 910 540 {}
C {lab_pin.sym} 910 540 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 500 0 0 {name=l19 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 860 500 0 0 {name=l20 sig_type=std_logic lab=REFPB}
N 600 530 600 600 {}
N 600 600 900 600 {}
N 900 600 900 530 {}
C {lab_pin.sym} 600 600 0 0 {name=l21 sig_type=std_logic lab=VREFP}
N 1200 500 1210 500 {}
N 1210 500 1210 460 {}
C {lab_pin.sym} 1210 460 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1500 500 1510 500 {}
N 1510 500 1510 540 {}
C {lab_pin.sym} 1510 540 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 500 0 0 {name=l24 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1460 500 0 0 {name=l25 sig_type=std_logic lab=REFNB}
N 1200 530 1200 600 {}
N 1200 600 1500 600 {}
N 1500 600 1500 530 {}
C {lab_pin.sym} 1200 600 0 0 {name=l26 sig_type=std_logic lab=VREFN}
N 0 400 1800 400 {}
N 0 400 0 470 {}
N 300 400 300 470 {}
N 600 400 600 470 {}
N 900 400 900 470 {}
N 1200 400 1200 470 {}
N 1500 400 1500 470 {}
C {lab_wire.sym} 1300 400 0 0 {name=l27 sig_type=std_logic lab=bp}
T {VCMO in ph1, VREFP (0.90 V) or VREFN (0.30 V) in ph2} 1320 375 0 0 0.2 0.2 {}
N 1800 100 1800 170 {}
N 1800 230 1800 300 {}
N 2020 100 2020 170 {}
N 2020 230 2020 300 {}
N 2240 100 2240 170 {}
N 2240 230 2240 300 {}
N 2460 100 2460 170 {}
N 2460 230 2460 300 {}
N 1800 400 1800 470 {}
N 1800 530 1800 600 {}
N 1800 600 2700 600 {}
N 2700 600 2700 300 {}
N 1800 300 2700 300 {}
N 2700 300 3200 300 {}
T {Cs2a, four units of 0.25 pF} 2560 190 0 0 0.2 0.2 {}
T {Cs2b, one unit} 1820 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 450 0 0 {name=l28 sig_type=std_logic lab=rp}
N 2700 300 2700 450 {}
T {VCMI (0.30 V) in ph1,} 2690 465 0 1 0.2 0.2 {}
T {OTAN (0.30 V) in ph2} 2690 485 0 1 0.2 0.2 {}
N 2900 400 2910 400 {}
N 2910 400 2910 360 {}
C {lab_pin.sym} 2910 360 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 3200 400 3210 400 {}
N 3210 400 3210 360 {}
C {lab_pin.sym} 3210 360 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 2900 300 2900 370 {}
N 3200 300 3200 370 {}
C {lab_pin.sym} 2860 400 0 0 {name=l31 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 3160 400 0 0 {name=l32 sig_type=std_logic lab=PH2E}
N 2900 430 2900 480 {}
C {lab_pin.sym} 2900 480 0 1 {name=l33 sig_type=std_logic lab=VCMI}
N 3200 430 3200 600 {}
N 3200 600 4480 600 {}
N 4480 600 5000 600 {}
C {iopin.sym} 5000 600 0 0 {name=p34 lab=OTAN}
N 3350 700 3360 700 {}
N 3360 700 3360 660 {}
C {lab_pin.sym} 3360 660 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 3350 600 3350 670 {}
C {lab_pin.sym} 3310 700 0 0 {name=l36 sig_type=std_logic lab=RST2}
N 3350 730 3350 780 {}
C {lab_pin.sym} 3350 780 0 1 {name=l37 sig_type=std_logic lab=VCMI}
N 3800 600 3800 670 {}
N 3800 730 3800 800 {}
N 4020 600 4020 670 {}
N 4020 730 4020 800 {}
N 4240 600 4240 670 {}
N 4240 730 4240 800 {}
N 4460 600 4460 670 {}
N 4460 730 4460 800 {}
N 3800 800 5000 800 {}
C {iopin.sym} 5000 800 0 0 {name=p38 lab=OUTP}
T {Ci2, four units of 0.25 pF} 4480 620 0 0 0.2 0.2 {}
T {summing node near VCMI (0.30 V)} 3210 585 0 0 0.2 0.2 {}
T {x2 around VCMO (0.60 V)} 4480 780 0 0 0.2 0.2 {}
N 0 1300 10 1300 {}
N 10 1300 10 1260 {}
C {lab_pin.sym} 10 1260 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 300 1300 310 1300 {}
N 310 1300 310 1340 {}
C {lab_pin.sym} 310 1340 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1300 0 0 {name=l41 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 260 1300 0 0 {name=l42 sig_type=std_logic lab=PH1SB}
N 600 1300 610 1300 {}
N 610 1300 610 1260 {}
C {lab_pin.sym} 610 1260 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 900 1300 910 1300 {}
N 910 1300 910 1340 {}
C {lab_pin.sym} 910 1340 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1300 0 0 {name=l45 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 860 1300 0 0 {name=l46 sig_type=std_logic lab=PH2B}
N 0 1200 2460 1200 {}
N 0 1200 0 1270 {}
N 300 1200 300 1270 {}
N 600 1200 600 1270 {}
N 900 1200 900 1270 {}
C {ipin.sym} -400 1400 0 0 {name=p47 lab=X1N}
N -400 1400 0 1400 {}
N 0 1400 300 1400 {}
N 0 1330 0 1400 {}
N 300 1330 300 1400 {}
N 600 1330 600 1400 {}
N 600 1400 900 1400 {}
N 900 1400 900 1330 {}
C {lab_pin.sym} 600 1400 0 0 {name=l48 sig_type=std_logic lab=VCMO}
C {lab_wire.sym} 1300 1200 0 0 {name=l49 sig_type=std_logic lab=an}
T {x1 in ph1, VCMO (0.60 V) in ph2} 1320 1175 0 0 0.2 0.2 {}
N 0 1600 10 1600 {}
N 10 1600 10 1560 {}
C {lab_pin.sym} 10 1560 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 300 1600 310 1600 {}
N 310 1600 310 1640 {}
C {lab_pin.sym} 310 1640 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1600 0 0 {name=l52 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 260 1600 0 0 {name=l53 sig_type=std_logic lab=PH1B}
N 0 1630 0 1700 {}
N 0 1700 300 1700 {}
N 300 1700 300 1630 {}
C {lab_pin.sym} 0 1700 0 0 {name=l54 sig_type=std_logic lab=VCMO}
N 600 1600 610 1600 {}
N 610 1600 610 1560 {}
C {lab_pin.sym} 610 1560 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 900 1600 910 1600 {}
N 910 1600 910 1640 {}
C {lab_pin.sym} 910 1640 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 1600 0 0 {name=l57 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 860 1600 0 0 {name=l58 sig_type=std_logic lab=REFPB}
N 600 1630 600 1700 {}
N 600 1700 900 1700 {}
N 900 1700 900 1630 {}
C {lab_pin.sym} 600 1700 0 0 {name=l59 sig_type=std_logic lab=VREFN}
N 1200 1600 1210 1600 {}
N 1210 1600 1210 1560 {}
C {lab_pin.sym} 1210 1560 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1500 1600 1510 1600 {}
N 1510 1600 1510 1640 {}
C {lab_pin.sym} 1510 1640 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 1600 0 0 {name=l62 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1460 1600 0 0 {name=l63 sig_type=std_logic lab=REFNB}
N 1200 1630 1200 1700 {}
N 1200 1700 1500 1700 {}
N 1500 1700 1500 1630 {}
C {lab_pin.sym} 1200 1700 0 0 {name=l64 sig_type=std_logic lab=VREFP}
N 0 1500 1800 1500 {}
N 0 1500 0 1570 {}
N 300 1500 300 1570 {}
N 600 1500 600 1570 {}
N 900 1500 900 1570 {}
N 1200 1500 1200 1570 {}
N 1500 1500 1500 1570 {}
C {lab_wire.sym} 1300 1500 0 0 {name=l65 sig_type=std_logic lab=bn}
T {VCMO in ph1, VREFP (0.90 V) or VREFN (0.30 V) in ph2} 1320 1475 0 0 0.2 0.2 {}
N 1800 1200 1800 1270 {}
N 1800 1330 1800 1400 {}
N 2020 1200 2020 1270 {}
N 2020 1330 2020 1400 {}
N 2240 1200 2240 1270 {}
N 2240 1330 2240 1400 {}
N 2460 1200 2460 1270 {}
N 2460 1330 2460 1400 {}
N 1800 1500 1800 1570 {}
N 1800 1630 1800 1700 {}
N 1800 1700 2700 1700 {}
N 2700 1700 2700 1400 {}
N 1800 1400 2700 1400 {}
N 2700 1400 3200 1400 {}
T {Cs2a, four units of 0.25 pF} 2560 1290 0 0 0.2 0.2 {}
T {Cs2b, one unit} 1820 1620 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 1550 0 0 {name=l66 sig_type=std_logic lab=rn}
N 2700 1400 2700 1550 {}
T {VCMI (0.30 V) in ph1,} 2690 1565 0 1 0.2 0.2 {}
T {OTAP (0.30 V) in ph2} 2690 1585 0 1 0.2 0.2 {}
N 2900 1500 2910 1500 {}
N 2910 1500 2910 1460 {}
C {lab_pin.sym} 2910 1460 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 3200 1500 3210 1500 {}
N 3210 1500 3210 1460 {}
C {lab_pin.sym} 3210 1460 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 2900 1400 2900 1470 {}
N 3200 1400 3200 1470 {}
C {lab_pin.sym} 2860 1500 0 0 {name=l69 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 3160 1500 0 0 {name=l70 sig_type=std_logic lab=PH2E}
N 2900 1530 2900 1580 {}
C {lab_pin.sym} 2900 1580 0 1 {name=l71 sig_type=std_logic lab=VCMI}
N 3200 1530 3200 1700 {}
N 3200 1700 4480 1700 {}
N 4480 1700 5000 1700 {}
C {iopin.sym} 5000 1700 0 0 {name=p72 lab=OTAP}
N 3350 1800 3360 1800 {}
N 3360 1800 3360 1760 {}
C {lab_pin.sym} 3360 1760 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 3350 1700 3350 1770 {}
C {lab_pin.sym} 3310 1800 0 0 {name=l74 sig_type=std_logic lab=RST2}
N 3350 1830 3350 1880 {}
C {lab_pin.sym} 3350 1880 0 1 {name=l75 sig_type=std_logic lab=VCMI}
N 3800 1700 3800 1770 {}
N 3800 1830 3800 1900 {}
N 4020 1700 4020 1770 {}
N 4020 1830 4020 1900 {}
N 4240 1700 4240 1770 {}
N 4240 1830 4240 1900 {}
N 4460 1700 4460 1770 {}
N 4460 1830 4460 1900 {}
N 3800 1900 5000 1900 {}
C {iopin.sym} 5000 1900 0 0 {name=p76 lab=OUTN}
T {Ci2, four units of 0.25 pF} 4480 1720 0 0 0.2 0.2 {}
T {summing node near VCMI (0.30 V)} 3210 1685 0 0 0.2 0.2 {}
T {x2 around VCMO (0.60 V)} 4480 1880 0 0 0.2 0.2 {}
N 4600 930 4610 930 {}
N 4610 930 4610 890 {}
C {lab_pin.sym} 4610 890 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 4860 930 4870 930 {}
N 4870 930 4870 970 {}
C {lab_pin.sym} 4870 970 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4560 930 0 0 {name=l79 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 4820 930 0 0 {name=l80 sig_type=std_logic lab=RST2B}
N 4600 800 4600 900 {}
N 4860 800 4860 900 {}
N 4600 960 4600 1000 {}
N 4600 1000 4860 1000 {}
N 4860 1000 4860 960 {}
C {lab_pin.sym} 4600 1000 0 0 {name=l81 sig_type=std_logic lab=OUTN}
C {ipin.sym} -700 100 0 0 {name=p82 lab=PH1}
C {ipin.sym} -700 160 0 0 {name=p83 lab=PH1B}
C {ipin.sym} -700 220 0 0 {name=p84 lab=PH2}
C {ipin.sym} -700 280 0 0 {name=p85 lab=PH2B}
C {ipin.sym} -700 340 0 0 {name=p86 lab=PH1S}
C {ipin.sym} -700 400 0 0 {name=p87 lab=PH1SB}
C {ipin.sym} -700 460 0 0 {name=p88 lab=PH1E}
C {ipin.sym} -700 520 0 0 {name=p89 lab=PH2E}
C {ipin.sym} -700 580 0 0 {name=p90 lab=REFP}
C {ipin.sym} -700 640 0 0 {name=p91 lab=REFPB}
C {ipin.sym} -700 700 0 0 {name=p92 lab=REFN}
C {ipin.sym} -700 760 0 0 {name=p93 lab=REFNB}
C {ipin.sym} -700 820 0 0 {name=p94 lab=RST2}
C {ipin.sym} -700 880 0 0 {name=p95 lab=RST2B}
C {ipin.sym} -700 1100 0 0 {name=p96 lab=VCMO}
C {ipin.sym} -700 1160 0 0 {name=p97 lab=VCMI}
C {ipin.sym} -700 1220 0 0 {name=p98 lab=VREFP}
C {ipin.sym} -700 1280 0 0 {name=p99 lab=VREFN}
C {iopin.sym} -700 1400 0 1 {name=p100 lab=VDD}
C {iopin.sym} -700 1460 0 1 {name=p101 lab=VSS}
