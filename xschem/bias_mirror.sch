v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -500 -300 1300 -300 {}
T {bias_mirror.sch  cascoded bias mirror and common-mode reference string} -500 -290 0 0 0.6 0.6 {}
L 4 -500 -240 1300 -240 {}
N -500 -40 3200 -40 {}
C {iopin.sym} -500 -40 0 1 {name=p1 lab=VDD}
N -500 960 3200 960 {}
C {iopin.sym} -500 960 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 350 0 0 {name=p3 lab=IBIAS}
N -500 350 -250 350 {}
N -250 350 0 350 {}
C {lv_nmos.sym} -20 460 0 0 {name=Mnc0 model=sg13_lv_nmos spiceprefix=X w=7.5u l=6u ng=8 m=1 as=1.706p ad=1.425p ps=13.02u pd=10.54u info="IF 1, 8 nMOS cascode units"}
C {lv_nmos.sym} -20 660 0 0 {name=Mn0 model=sg13_lv_nmos spiceprefix=X w=20u l=16u ng=8 m=1 as=4.55p ad=3.8p ps=28.64u pd=23.04u info="IF 1, 8 nMOS units, sets VBN"}
C {sg13g2_pr/rppd.sym} 0 860 0 0 {name=R0 model=rppd spiceprefix=X w=0.5u l=136.2u b=0 m=1 body=VSS value=70k}
C {sg13g2_pr/rppd.sym} -250 480 0 0 {name=Rf model=rppd spiceprefix=X w=0.5u l=100u b=0 m=1 body=VSS value=52k}
C {lv_nmos.sym} 400 660 0 0 {name=Mn1 model=sg13_lv_nmos spiceprefix=X w=10u l=16u ng=4 m=1 as=2.65p ad=1.9p ps=17.12u pd=11.52u info="IF 1, 4 nMOS units (0.5 uA)"}
C {sg13g2_pr/rppd.sym} 420 860 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=272.5u b=0 m=1 body=VSS value=140k}
C {lv_nmos.sym} 400 460 0 0 {name=Mnc1 model=sg13_lv_nmos spiceprefix=X w=3.75u l=6u ng=4 m=1 as=0.9937p ad=0.7125p ps=7.745u pd=5.27u info="IF 1, 4 nMOS cascode units"}
C {lv_pmos.sym} 400 230 0 0 {name=Mpc1 model=sg13_lv_pmos spiceprefix=X w=3.2u l=2u ng=4 m=1 as=0.848p ad=0.608p ps=6.92u pd=4.72u info="IF 1.6, 4 pMOS cascode units"}
C {lv_pmos.sym} 400 30 0 0 {name=Mp1 model=sg13_lv_pmos spiceprefix=X w=15u l=12u ng=4 m=1 as=3.975p ad=2.85p ps=24.62u pd=16.52u info="IF 2, 4 pMOS units, sets VBP"}
C {lv_pmos.sym} 820 30 0 0 {name=Mp2 model=sg13_lv_pmos spiceprefix=X w=7.5u l=12u ng=2 m=1 as=2.55p ad=1.425p ps=16.36u pd=8.26u info="IF 2, 2 pMOS units (0.25 uA)"}
C {lv_pmos.sym} 820 230 0 0 {name=Mpc2 model=sg13_lv_pmos spiceprefix=X w=1.6u l=2u ng=2 m=1 as=0.544p ad=0.304p ps=4.56u pd=2.36u info="IF 1.6, 2 pMOS cascode units"}
C {lv_nmos.sym} 820 660 0 0 {name=Md2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=21u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 21, puts the folding nodes near 0.23 V"}
C {lv_nmos.sym} 1240 660 0 0 {name=Mn3 model=sg13_lv_nmos spiceprefix=X w=5u l=16u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u info="IF 1, 2 nMOS units (0.25 uA)"}
C {sg13g2_pr/rppd.sym} 1260 860 0 0 {name=R3 model=rppd spiceprefix=X w=0.5u l=545u b=0 m=1 body=VSS value=280k}
C {lv_nmos.sym} 1240 460 0 0 {name=Mnc3 model=sg13_lv_nmos spiceprefix=X w=1.88u l=6u ng=2 m=1 as=0.6392p ad=0.3572p ps=5.12u pd=2.64u info="IF 1, 2 nMOS cascode units"}
C {lv_pmos.sym} 1240 30 0 0 {name=Md3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 17, puts the pMOS sources 0.16 V below VDD"}
C {lv_nmos.sym} 1660 660 0 0 {name=Mn4 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 1, 1.6 units (0.2 uA) by width, the DAC's reference"}
C {sg13g2_pr/rppd.sym} 1680 860 0 0 {name=R4 model=rppd spiceprefix=X w=0.5u l=681u b=0 m=1 body=VSS value=350k}
C {lv_nmos.sym} 1660 460 0 0 {name=Mnc4 model=sg13_lv_nmos spiceprefix=X w=1.5u l=6u ng=2 m=1 as=0.51p ad=0.285p ps=4.36u pd=2.26u info="IF 1, 1.6 nMOS cascode units"}
C {lv_pmos.sym} 2080 30 0 0 {name=Msp model=sg13_lv_pmos spiceprefix=X w=0.3u l=40u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 15, long for a pull-up of about 25 nA"}
C {lv_nmos.sym} 2080 660 0 0 {name=Msd model=sg13_lv_nmos spiceprefix=X w=0.3u l=60u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 21 on, triode, long to trip near VBNC = 0.35 V"}
C {lv_nmos.sym} 2380 260 0 0 {name=Ms1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 110 on at power-up, starts the pMOS mirrors"}
C {lv_nmos.sym} 2380 500 0 0 {name=Ms2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 110 on at power-up, starts the pMOS cascodes"}
C {sg13g2_pr/rhigh.sym} 2800 60 0 0 {name=Rs3 model=rhigh spiceprefix=X w=0.5u l=20u b=0 m=1 body=VSS value=60k}
C {sg13g2_pr/rhigh.sym} 2800 260 0 0 {name=Rs2 model=rhigh spiceprefix=X w=0.5u l=20u b=0 m=1 body=VSS value=60k}
C {sg13g2_pr/rhigh.sym} 2800 460 0 0 {name=Rs1 model=rhigh spiceprefix=X w=0.5u l=20u b=0 m=1 body=VSS value=60k}
C {sg13g2_pr/rhigh.sym} 2800 660 0 0 {name=Rs0 model=rhigh spiceprefix=X w=0.5u l=20u b=0 m=1 body=VSS value=60k}
C {sg13g2_pr/cap_cmim.sym} 3200 400 0 0 {name=Co model=cap_cmim spiceprefix=X w=44.72e-6 l=44.72e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=Ci model=cap_cmim spiceprefix=X w=44.72e-6 l=44.72e-6 m=1}
N -250 350 -250 450 {}
N 0 460 10 460 {}
N 10 460 10 420 {}
C {lab_pin.sym} 10 420 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 0 660 10 660 {}
N 10 660 10 620 {}
C {lab_pin.sym} 10 620 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 460 0 0 {name=l6 sig_type=std_logic lab=VBNC}
N 0 490 0 560 {}
N 0 560 0 630 {}
C {lab_pin.sym} 0 560 0 0 {name=l8 sig_type=std_logic lab=f0}
N 0 690 0 760 {}
N 0 760 0 830 {}
C {lab_pin.sym} 0 760 0 0 {name=l9 sig_type=std_logic lab=d0}
N 0 890 0 960 {}
T {70 kOhm, unit degeneration for 1 uA} 100 840 0 0 0.2 0.2 {}
N 0 350 0 430 {}
N -250 510 -250 660 {}
N -250 660 -40 660 {}
C {lab_pin.sym} -250 660 0 0 {name=l10 sig_type=std_logic lab=VBN}
T {52 kOhm, filters VBN} -235 560 0 0 0.2 0.2 {}
T {with the sink gates} -235 580 0 0 0.2 0.2 {}
T {0.31 V} -60 340 0 1 0.2 0.2 {}
T {1.00 uA} 10 385 0 0 0.2 0.2 {}
T {0.22 V} -10 575 0 1 0.2 0.2 {}
T {70 mV} -10 775 0 1 0.2 0.2 {}
N 420 30 420 0 {}
N 420 230 430 230 {}
N 430 230 430 190 {}
C {lab_pin.sym} 430 190 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 420 460 430 460 {}
N 430 460 430 420 {}
C {lab_pin.sym} 430 420 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 420 660 430 660 {}
N 430 660 430 620 {}
C {lab_pin.sym} 430 620 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 460 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 380 660 0 0 {name=l15 sig_type=std_logic lab=VBN}
N 420 490 420 560 {}
N 420 560 420 630 {}
C {lab_pin.sym} 420 560 0 0 {name=l16 sig_type=std_logic lab=f1}
N 420 690 420 760 {}
N 420 760 420 830 {}
C {lab_pin.sym} 420 760 0 0 {name=l17 sig_type=std_logic lab=d1}
N 420 890 420 960 {}
T {140 kOhm, unit degeneration} 520 840 0 0 0.2 0.2 {}
N 420 0 420 -40 {}
N 420 60 420 130 {}
N 420 130 420 200 {}
C {lab_pin.sym} 420 130 0 0 {name=l18 sig_type=std_logic lab=y1}
N 420 260 420 350 {}
N 420 350 420 430 {}
N 420 350 300 350 {}
N 300 350 300 30 {}
N 300 30 380 30 {}
C {lab_pin.sym} 300 350 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 230 0 0 {name=l20 sig_type=std_logic lab=VBPC}
T {1.04 V} 410 145 0 1 0.2 0.2 {}
T {0.78 V} 290 365 0 1 0.2 0.2 {}
T {0.50 uA} 430 385 0 0 0.2 0.2 {}
T {0.23 V} 410 575 0 1 0.2 0.2 {}
T {70 mV} 410 775 0 1 0.2 0.2 {}
N 840 30 840 0 {}
N 840 230 850 230 {}
N 850 230 850 190 {}
C {lab_pin.sym} 850 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 840 660 840 690 {}
N 840 0 840 -40 {}
C {lab_pin.sym} 800 30 0 0 {name=l22 sig_type=std_logic lab=VBP}
N 840 60 840 130 {}
N 840 130 840 200 {}
C {lab_pin.sym} 840 130 0 0 {name=l23 sig_type=std_logic lab=y2}
C {lab_pin.sym} 800 230 0 0 {name=l24 sig_type=std_logic lab=VBPC}
N 840 260 840 350 {}
N 840 350 840 560 {}
N 840 560 840 630 {}
N 840 560 770 560 {}
N 770 560 770 660 {}
N 770 660 800 660 {}
C {lab_pin.sym} 840 350 0 1 {name=l25 sig_type=std_logic lab=VBNC}
N 840 690 840 960 {}
T {1.04 V} 830 145 0 1 0.2 0.2 {}
T {0.51 V} 850 365 0 0 0.2 0.2 {}
T {0.25 uA} 850 385 0 0 0.2 0.2 {}
N 1260 30 1260 0 {}
N 1260 460 1270 460 {}
N 1270 460 1270 420 {}
C {lab_pin.sym} 1270 420 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1260 660 1270 660 {}
N 1270 660 1270 620 {}
C {lab_pin.sym} 1270 620 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 460 0 0 {name=l28 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 660 0 0 {name=l29 sig_type=std_logic lab=VBN}
N 1260 490 1260 560 {}
N 1260 560 1260 630 {}
C {lab_pin.sym} 1260 560 0 0 {name=l30 sig_type=std_logic lab=f3}
N 1260 690 1260 760 {}
N 1260 760 1260 830 {}
C {lab_pin.sym} 1260 760 0 0 {name=l31 sig_type=std_logic lab=d3}
N 1260 890 1260 960 {}
T {280 kOhm, unit degeneration} 1360 840 0 0 0.2 0.2 {}
N 1260 0 1260 -40 {}
N 1260 60 1260 130 {}
N 1260 130 1260 350 {}
N 1260 350 1260 430 {}
N 1220 30 1190 30 {}
N 1190 30 1190 130 {}
N 1190 130 1260 130 {}
C {lab_pin.sym} 1260 350 0 1 {name=l32 sig_type=std_logic lab=VBPC}
T {0.61 V} 1270 365 0 0 0.2 0.2 {}
T {0.25 uA} 1270 385 0 0 0.2 0.2 {}
T {0.23 V} 1250 575 0 1 0.2 0.2 {}
T {70 mV} 1250 775 0 1 0.2 0.2 {}
N 1680 460 1690 460 {}
N 1690 460 1690 420 {}
C {lab_pin.sym} 1690 420 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1680 660 1690 660 {}
N 1690 660 1690 620 {}
C {lab_pin.sym} 1690 620 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 460 0 0 {name=l35 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1640 660 0 0 {name=l36 sig_type=std_logic lab=VBN}
N 1680 490 1680 560 {}
N 1680 560 1680 630 {}
C {lab_pin.sym} 1680 560 0 0 {name=l37 sig_type=std_logic lab=f4}
N 1680 690 1680 760 {}
N 1680 760 1680 830 {}
C {lab_pin.sym} 1680 760 0 0 {name=l38 sig_type=std_logic lab=d4}
N 1680 890 1680 960 {}
T {350 kOhm, scaled to 1.6 units} 1780 840 0 0 0.2 0.2 {}
N 1680 430 1680 350 {}
C {lab_pin.sym} 1680 350 0 1 {name=l39 sig_type=std_logic lab=IREF_DAC}
T {0.82 V (DAC diode)} 1690 365 0 0 0.2 0.2 {}
T {0.20 uA} 1690 385 0 0 0.2 0.2 {}
T {0.23 V} 1670 575 0 1 0.2 0.2 {}
T {68 mV} 1670 775 0 1 0.2 0.2 {}
N 2100 30 2100 0 {}
N 2100 660 2100 690 {}
N 2400 260 2400 290 {}
N 2400 500 2400 530 {}
N 2100 0 2100 -40 {}
C {lab_pin.sym} 2060 30 0 0 {name=l40 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2060 660 0 0 {name=l41 sig_type=std_logic lab=VBNC}
N 2100 60 2100 130 {}
N 2100 130 2100 260 {}
N 2100 260 2100 500 {}
N 2100 500 2100 630 {}
C {lab_pin.sym} 2100 130 0 0 {name=l42 sig_type=std_logic lab=x}
N 2100 260 2360 260 {}
N 2100 500 2360 500 {}
N 2100 690 2100 960 {}
N 2400 230 2400 180 {}
C {lab_pin.sym} 2400 180 0 1 {name=l43 sig_type=std_logic lab=VBP}
N 2400 290 2400 330 {}
C {lab_pin.sym} 2400 330 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 2400 470 2400 410 {}
C {lab_pin.sym} 2400 410 0 1 {name=l45 sig_type=std_logic lab=VBPC}
N 2400 530 2400 580 {}
C {lab_pin.sym} 2400 580 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {46 mV} 2090 145 0 1 0.2 0.2 {}
T {27 nA} 2090 165 0 1 0.2 0.2 {}
N 2800 -40 2800 30 {}
N 2800 90 2800 160 {}
N 2800 160 2800 230 {}
C {lab_pin.sym} 2800 160 0 0 {name=l47 sig_type=std_logic lab=s3}
N 2800 290 2800 360 {}
N 2800 360 2800 430 {}
N 2800 490 2800 560 {}
N 2800 560 2800 630 {}
N 2800 690 2800 960 {}
N 2800 360 3200 360 {}
N 3200 360 3200 370 {}
N 3200 430 3200 960 {}
N 2800 560 3000 560 {}
N 3000 560 3000 570 {}
N 3000 630 3000 960 {}
C {lab_pin.sym} 3200 360 0 1 {name=l48 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3000 560 0 1 {name=l49 sig_type=std_logic lab=VCMI}
T {60 kOhm, string of four for 5 uA} 2920 50 0 0 0.2 0.2 {}
T {60 kOhm} 2920 250 0 0 0.2 0.2 {}
T {60 kOhm} 2920 450 0 0 0.2 0.2 {}
T {60 kOhm} 2920 650 0 0 0.2 0.2 {}
T {3 pF decoupling} 3215 450 0 0 0.2 0.2 {}
T {3 pF decoupling} 3015 650 0 0 0.2 0.2 {}
T {0.90 V} 2790 175 0 1 0.2 0.2 {}
T {0.60 V} 2790 375 0 1 0.2 0.2 {}
T {0.30 V} 2790 575 0 1 0.2 0.2 {}
T {4.64 uA} 2790 195 0 1 0.2 0.2 {}
C {opin.sym} 3400 60 0 0 {name=p50 lab=VBP}
C {opin.sym} 3400 100 0 0 {name=p51 lab=VBPC}
C {opin.sym} 3400 140 0 0 {name=p52 lab=VBNC}
C {opin.sym} 3400 180 0 0 {name=p53 lab=VBN}
C {opin.sym} 3400 220 0 0 {name=p54 lab=IREF_DAC}
C {opin.sym} 3400 260 0 0 {name=p55 lab=VCMO}
C {opin.sym} 3400 300 0 0 {name=p56 lab=VCMI}
T {XMsd holds x low once VBNC has risen, so the pull-downs act only while the cascode gates are unbiased.} 2000 1010 0 0 0.2 0.2 {}
T {With 600 kOhm taps the charge switched into VCMO and VCMI after power-up held both lines high,} 2000 1040 0 0 0.2 0.2 {}
T {so the string runs at 5 uA.} 2000 1060 0 0 0.2 0.2 {}
