v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -520 -300 1100 -300 {}
T {ota_fc.sch  first-integrator folded-cascode OTA with SC-CMFB} -520 -290 0 0 0.6 0.6 {}
L 4 -520 -240 1100 -240 {}
N -300 -40 4400 -40 {}
C {iopin.sym} -300 -40 0 1 {name=p1 lab=VDD}
N -300 960 4400 960 {}
C {iopin.sym} -300 960 0 1 {name=p2 lab=VSS}
C {lv_pmos.sym} 560 30 0 0 {name=Mtail model=sg13_lv_pmos spiceprefix=X w=150u l=12u ng=40 m=1 as=29.62p ad=28.5p ps=173.3u pd=165.2u info="IF 2, 40 pMOS units (5 uA)"}
C {lv_pmos.sym} 320 330 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=216u l=1.2u ng=24 m=1 as=43.74p ad=41.04p ps=243.7u pd=225.1u info="IF 0.07, weak inversion for gm, noise-optimum area"}
C {lv_pmos.sym} 840 330 0 1 {name=M2 model=sg13_lv_pmos spiceprefix=X w=216u l=1.2u ng=24 m=1 as=43.74p ad=41.04p ps=243.7u pd=225.1u info="IF 0.07, matched to XM1"}
C {lv_pmos.sym} 1180 30 0 1 {name=MtopP model=sg13_lv_pmos spiceprefix=X w=75u l=12u ng=20 m=1 as=15.38p ad=14.25p ps=90.7u pd=82.6u info="IF 2, 20 pMOS units (2.5 uA), long for flicker"}
C {lv_pmos.sym} -20 30 0 0 {name=MtopN model=sg13_lv_pmos spiceprefix=X w=75u l=12u ng=20 m=1 as=15.38p ad=14.25p ps=90.7u pd=82.6u info="IF 2, 20 pMOS units (2.5 uA), long for flicker"}
C {lv_pmos.sym} 1180 240 0 1 {name=McpP model=sg13_lv_pmos spiceprefix=X w=16u l=2u ng=20 m=1 as=3.28p ad=3.04p ps=25.8u pd=23.6u info="IF 1.6, 20 cascode units, Vdsat under 0.13 V"}
C {lv_pmos.sym} -20 240 0 0 {name=McpN model=sg13_lv_pmos spiceprefix=X w=16u l=2u ng=20 m=1 as=3.28p ad=3.04p ps=25.8u pd=23.6u info="IF 1.6, 20 cascode units, Vdsat under 0.13 V"}
C {lv_nmos.sym} 1180 460 0 1 {name=McnP model=sg13_lv_nmos spiceprefix=X w=18.75u l=6u ng=20 m=1 as=3.844p ad=3.562p ps=28.83u pd=26.35u info="IF 1, 20 cascode units, L trades gm/gds and folding pole"}
C {lv_nmos.sym} -20 460 0 0 {name=McnN model=sg13_lv_nmos spiceprefix=X w=18.75u l=6u ng=20 m=1 as=3.844p ad=3.562p ps=28.83u pd=26.35u info="IF 1, 20 cascode units, L trades gm/gds and folding pole"}
C {lv_nmos.sym} 1180 660 0 1 {name=MsP model=sg13_lv_nmos spiceprefix=X w=77.5u l=16u ng=31 m=1 as=15.1p ad=15.1p ps=92.08u pd=92.08u info="IF 1, 31 units, long for ro and flicker, CMC at VBN"}
C {lv_nmos.sym} -20 660 0 0 {name=MsN model=sg13_lv_nmos spiceprefix=X w=77.5u l=16u ng=31 m=1 as=15.1p ad=15.1p ps=92.08u pd=92.08u info="IF 1, 31 units, long for ro and flicker, CMC at VBN"}
C {lv_nmos.sym} 840 660 0 1 {name=MtP model=sg13_lv_nmos spiceprefix=X w=40u l=16u ng=16 m=1 as=8.35p ad=7.6p ps=51.68u pd=46.08u info="IF 1, 16 units trimmed by the CMFB"}
C {lv_nmos.sym} 320 660 0 0 {name=MtN model=sg13_lv_nmos spiceprefix=X w=40u l=16u ng=16 m=1 as=8.35p ad=7.6p ps=51.68u pd=46.08u info="IF 1, 16 units trimmed by the CMFB"}
C {sg13g2_pr/rppd.sym} 1160 860 0 0 {name=RdP model=rppd spiceprefix=X w=1u l=50.4u b=0 m=1 body=VSS value=13k}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=RdN model=rppd spiceprefix=X w=1u l=50.4u b=0 m=1 body=VSS value=13k}
C {sg13g2_pr/cap_cmim.sym} 1610 450 2 0 {name=CcP model=cap_cmim spiceprefix=X w=25.82e-6 l=25.82e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 4350 450 2 0 {name=CcN model=cap_cmim spiceprefix=X w=25.82e-6 l=25.82e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 2370 360 0 0 {name=CsP model=cap_cmim spiceprefix=X w=20e-6 l=20e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 3590 360 0 0 {name=CsN model=cap_cmim spiceprefix=X w=20e-6 l=20e-6 m=1}
C {lv_nmos.sym} 1790 200 0 0 {name=S1nP model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 0.42 on, TG 11 kOhm, tau 7 ns on 0.6 pF"}
C {lv_pmos.sym} 2090 200 2 1 {name=S1pP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 1790 400 2 1 {name=S2nP model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 0.42 on, TG 11 kOhm, tau 7 ns on 0.6 pF"}
C {lv_pmos.sym} 2090 400 0 0 {name=S2pP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 2690 600 2 1 {name=S3P model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9 on, nMOS near 0.31 V, 3.2 kOhm on 0.6 pF"}
C {lv_nmos.sym} 2690 400 0 0 {name=S4P model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9 on, nMOS near 0.31 V, 3.2 kOhm on 0.6 pF"}
C {lv_nmos.sym} 4170 200 0 1 {name=S1nN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 0.42 on, TG 11 kOhm, tau 7 ns on 0.6 pF"}
C {lv_pmos.sym} 3870 200 2 0 {name=S1pN model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 4170 400 2 0 {name=S2nN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 0.42 on, TG 11 kOhm, tau 7 ns on 0.6 pF"}
C {lv_pmos.sym} 3870 400 0 1 {name=S2pN model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 1.7 on, twice the nMOS width"}
C {lv_nmos.sym} 3270 600 2 0 {name=S3N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9 on, nMOS near 0.31 V, 3.2 kOhm on 0.6 pF"}
C {lv_nmos.sym} 3270 400 0 1 {name=S4N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 9 on, nMOS near 0.31 V, 3.2 kOhm on 0.6 pF"}
N 0 30 0 0 {}
N 580 30 580 0 {}
N 1160 30 1160 0 {}
N 0 0 0 -40 {}
N 580 0 580 -40 {}
N 1160 0 1160 -40 {}
C {ipin.sym} -300 30 0 0 {name=p3 lab=VBP}
N -300 30 -40 30 {}
C {lab_pin.sym} 540 30 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1200 30 0 1 {name=l5 sig_type=std_logic lab=VBP}
N 0 240 10 240 {}
N 10 240 10 200 {}
C {lab_pin.sym} 10 200 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 1160 240 1150 240 {}
N 1150 240 1150 200 {}
C {lab_pin.sym} 1150 200 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 0 60 0 110 {}
N 0 110 0 210 {}
N 1160 60 1160 110 {}
N 1160 110 1160 210 {}
C {lab_pin.sym} 0 110 0 0 {name=l8 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1160 110 0 1 {name=l9 sig_type=std_logic lab=topp}
C {ipin.sym} -300 240 0 0 {name=p10 lab=VBPC}
N -300 240 -40 240 {}
C {lab_pin.sym} 1200 240 0 1 {name=l11 sig_type=std_logic lab=VBPC}
T {1.04 V} -10 125 0 1 0.2 0.2 {}
T {2.51 uA} 10 125 0 0 0.2 0.2 {}
T {1.04 V} 1170 125 0 0 0.2 0.2 {}
T {2.51 uA} 1150 125 0 1 0.2 0.2 {}
N 340 330 340 300 {}
N 820 330 820 300 {}
N 580 60 580 130 {}
N 580 130 580 200 {}
C {lab_pin.sym} 580 130 0 1 {name=l12 sig_type=std_logic lab=tail}
N 340 200 580 200 {}
N 580 200 820 200 {}
N 340 200 340 300 {}
N 820 200 820 300 {}
T {0.58 V} 590 145 0 0 0.2 0.2 {}
T {5.10 uA} 570 145 0 1 0.2 0.2 {}
T {2.55 uA} 350 400 0 0 0.2 0.2 {}
T {2.55 uA} 810 400 0 1 0.2 0.2 {}
C {ipin.sym} -300 330 0 0 {name=p13 lab=INP}
C {ipin.sym} -300 380 0 0 {name=p14 lab=INN}
C {lab_pin.sym} 300 330 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 860 330 0 1 {name=l16 sig_type=std_logic lab=INN}
N 0 460 10 460 {}
N 10 460 10 420 {}
C {lab_pin.sym} 10 420 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1160 460 1150 460 {}
N 1150 460 1150 420 {}
C {lab_pin.sym} 1150 420 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 0 270 0 350 {}
N 0 350 0 430 {}
N 1160 270 1160 350 {}
N 1160 350 1160 430 {}
C {lab_pin.sym} 0 350 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1160 350 0 1 {name=l20 sig_type=std_logic lab=OUTP}
T {0.60 V} -10 365 0 1 0.2 0.2 {}
T {0.60 V} 1170 365 0 0 0.2 0.2 {}
C {ipin.sym} -300 460 0 0 {name=p21 lab=VBNC}
N -300 460 -40 460 {}
C {lab_pin.sym} 1200 460 0 1 {name=l22 sig_type=std_logic lab=VBNC}
N 0 660 10 660 {}
N 10 660 10 620 {}
C {lab_pin.sym} 10 620 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 340 660 350 660 {}
N 350 660 350 620 {}
C {lab_pin.sym} 350 620 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 820 660 810 660 {}
N 810 660 810 620 {}
C {lab_pin.sym} 810 620 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 1160 660 1150 660 {}
N 1150 660 1150 620 {}
C {lab_pin.sym} 1150 620 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 0 490 0 560 {}
N 0 560 0 630 {}
N 1160 490 1160 560 {}
N 1160 560 1160 630 {}
N 0 560 340 560 {}
N 820 560 1160 560 {}
N 340 360 340 560 {}
N 340 560 340 630 {}
N 820 360 820 560 {}
N 820 560 820 630 {}
N 0 560 -160 560 {}
C {iopin.sym} -160 560 0 1 {name=p27 lab=INJN}
N 1160 560 1320 560 {}
C {iopin.sym} 1320 560 0 0 {name=p28 lab=INJP}
T {0.23 V} 60 540 0 0 0.2 0.2 {}
T {0.23 V} 1100 540 0 1 0.2 0.2 {}
C {ipin.sym} -300 660 0 0 {name=p29 lab=VBN}
N -300 660 -40 660 {}
C {lab_pin.sym} 1200 660 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 660 0 0 {name=l31 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 860 660 0 1 {name=l32 sig_type=std_logic lab=CMC}
T {3.66 uA} -10 590 0 1 0.2 0.2 {}
T {1.91 uA} 350 590 0 0 0.2 0.2 {}
T {3.66 uA} 1170 590 0 0 0.2 0.2 {}
T {1.91 uA} 810 590 0 1 0.2 0.2 {}
N 0 690 0 760 {}
N 0 760 0 830 {}
N 340 690 340 760 {}
N 340 760 0 760 {}
N 1160 690 1160 760 {}
N 1160 760 1160 830 {}
N 820 690 820 760 {}
N 820 760 1160 760 {}
N 0 890 0 960 {}
N 1160 890 1160 960 {}
C {lab_pin.sym} 0 760 0 0 {name=l33 sig_type=std_logic lab=degn}
C {lab_pin.sym} 1160 760 0 1 {name=l34 sig_type=std_logic lab=degp}
T {72 mV} -10 775 0 1 0.2 0.2 {}
T {5.57 uA} 10 775 0 0 0.2 0.2 {}
T {72 mV} 1170 775 0 0 0.2 0.2 {}
T {5.57 uA} 1150 775 0 1 0.2 0.2 {}
T {13 kOhm, 70 mV, more than doubles} 100 830 0 0 0.2 0.2 {}
T {13 kOhm, 70 mV, more than doubles} 1060 830 0 1 0.2 0.2 {}
T {the sink output resistance} 100 850 0 0 0.2 0.2 {}
T {the sink output resistance} 1060 850 0 1 0.2 0.2 {}
C {ipin.sym} -300 760 0 0 {name=p35 lab=VCMO}
C {ipin.sym} -300 800 0 0 {name=p36 lab=PH1}
C {ipin.sym} -300 840 0 0 {name=p37 lab=PH1B}
C {ipin.sym} -300 880 0 0 {name=p38 lab=PH2}
C {ipin.sym} -300 920 0 0 {name=p39 lab=PH2B}
N 1810 200 1820 200 {}
N 1820 200 1820 160 {}
C {lab_pin.sym} 1820 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 2110 200 2120 200 {}
N 2120 200 2120 240 {}
C {lab_pin.sym} 2120 240 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1810 400 1820 400 {}
N 1820 400 1820 440 {}
C {lab_pin.sym} 1820 440 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2110 400 2120 400 {}
N 2120 400 2120 360 {}
C {lab_pin.sym} 2120 360 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1610 100 1810 100 {}
N 1810 100 2110 100 {}
N 1810 100 1810 170 {}
N 2110 100 2110 170 {}
N 1810 230 1810 300 {}
N 1810 300 1810 370 {}
N 2110 230 2110 300 {}
N 2110 300 2110 370 {}
N 1810 300 2110 300 {}
N 2110 300 2370 300 {}
N 1810 430 1810 500 {}
N 1810 500 2110 500 {}
N 2110 500 2110 430 {}
C {lab_pin.sym} 1810 500 0 0 {name=l44 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1770 200 0 0 {name=l45 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2070 200 0 0 {name=l46 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1770 400 0 0 {name=l47 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2070 400 0 0 {name=l48 sig_type=std_logic lab=PH2B}
N 2370 300 2370 330 {}
N 2370 390 2370 500 {}
N 2370 500 2710 500 {}
N 2710 400 2720 400 {}
N 2720 400 2720 360 {}
C {lab_pin.sym} 2720 360 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 2710 600 2720 600 {}
N 2720 600 2720 640 {}
C {lab_pin.sym} 2720 640 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2710 430 2710 500 {}
N 2710 500 2710 570 {}
N 2710 370 2710 320 {}
C {lab_pin.sym} 2710 320 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2670 400 0 0 {name=l52 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2670 600 0 0 {name=l53 sig_type=std_logic lab=PH1}
N 2710 630 2710 800 {}
N 1610 100 1610 420 {}
N 1610 480 1610 800 {}
C {lab_pin.sym} 1610 100 0 0 {name=l54 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2370 300 0 1 {name=l55 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 2370 500 0 0 {name=l56 sig_type=std_logic lab=csbp}
T {0.60 V in ph1 (OUTP), 0.60 V in ph2 (VCMO)} 2170 265 0 0 0.2 0.2 {}
T {0.31 V in ph1 (CMC), 0.31 V in ph2 (VBN)} 2350 520 0 1 0.2 0.2 {}
T {600 fF refresh,} 2390 405 0 0 0.2 0.2 {}
T {0.375 of the error a clock} 2390 425 0 0 0.2 0.2 {}
T {1 pF sense, a third of} 1630 560 0 0 0.2 0.2 {}
T {the 7.7 pF of sink gates} 1630 580 0 0 0.2 0.2 {}
N 4150 200 4140 200 {}
N 4140 200 4140 160 {}
C {lab_pin.sym} 4140 160 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 3850 200 3840 200 {}
N 3840 200 3840 240 {}
C {lab_pin.sym} 3840 240 0 0 {name=l58 sig_type=std_logic lab=VDD}
N 4150 400 4140 400 {}
N 4140 400 4140 440 {}
C {lab_pin.sym} 4140 440 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 3850 400 3840 400 {}
N 3840 400 3840 360 {}
C {lab_pin.sym} 3840 360 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 4350 100 4150 100 {}
N 4150 100 3850 100 {}
N 4150 100 4150 170 {}
N 3850 100 3850 170 {}
N 4150 230 4150 300 {}
N 4150 300 4150 370 {}
N 3850 230 3850 300 {}
N 3850 300 3850 370 {}
N 4150 300 3850 300 {}
N 3850 300 3590 300 {}
N 4150 430 4150 500 {}
N 4150 500 3850 500 {}
N 3850 500 3850 430 {}
C {lab_pin.sym} 4150 500 0 1 {name=l61 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 4190 200 0 1 {name=l62 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 3890 200 0 1 {name=l63 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 4190 400 0 1 {name=l64 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 3890 400 0 1 {name=l65 sig_type=std_logic lab=PH2B}
N 3590 300 3590 330 {}
N 3590 390 3590 500 {}
N 3590 500 3250 500 {}
N 3250 400 3240 400 {}
N 3240 400 3240 360 {}
C {lab_pin.sym} 3240 360 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 3250 600 3240 600 {}
N 3240 600 3240 640 {}
C {lab_pin.sym} 3240 640 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 3250 430 3250 500 {}
N 3250 500 3250 570 {}
N 3250 370 3250 320 {}
C {lab_pin.sym} 3250 320 0 1 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3290 400 0 1 {name=l69 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 3290 600 0 1 {name=l70 sig_type=std_logic lab=PH1}
N 3250 630 3250 800 {}
N 4350 100 4350 420 {}
N 4350 480 4350 800 {}
C {lab_pin.sym} 4350 100 0 1 {name=l71 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3590 300 0 0 {name=l72 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 3590 500 0 1 {name=l73 sig_type=std_logic lab=csbn}
T {0.60 V in ph1 (OUTN), 0.60 V in ph2 (VCMO)} 3790 265 0 1 0.2 0.2 {}
T {0.31 V in ph1 (CMC), 0.31 V in ph2 (VBN)} 3610 520 0 0 0.2 0.2 {}
T {600 fF refresh,} 3570 405 0 1 0.2 0.2 {}
T {0.375 of the error a clock} 3570 425 0 1 0.2 0.2 {}
T {1 pF sense, a third of} 4330 560 0 1 0.2 0.2 {}
T {the 7.7 pF of sink gates} 4330 580 0 1 0.2 0.2 {}
N 1610 800 2710 800 {}
N 2710 800 2980 800 {}
N 2980 800 3250 800 {}
N 3250 800 4350 800 {}
T {0.31 V} 2990 815 0 0 0.2 0.2 {}
N 2980 800 2980 880 {}
C {iopin.sym} 2980 880 0 0 {name=p74 lab=CMC}
C {opin.sym} 4540 300 0 0 {name=p75 lab=OUTP}
C {opin.sym} 4540 340 0 0 {name=p76 lab=OUTN}
