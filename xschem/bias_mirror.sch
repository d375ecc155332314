v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/bias_mirror.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -300 20 0 0 {name=p2 lab=VBP}
C {opin.sym} -300 40 0 0 {name=p3 lab=VBPC}
C {opin.sym} -300 60 0 0 {name=p4 lab=VBNC}
C {opin.sym} -300 80 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 100 0 0 {name=p6 lab=IREF_DAC}
C {opin.sym} -300 120 0 0 {name=p7 lab=VCMO}
C {opin.sym} -300 140 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -300 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mnc0 model=sg13_lv_nmos spiceprefix=X w=7.5u l=6u ng=8 m="1 as=1.706p ad=1.425p ps=13.02u pd=10.54u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=f0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IF 1, 8 nMOS cascode units} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mn0 model=sg13_lv_nmos spiceprefix=X w=20u l=16u ng=8 m="1 as=4.55p ad=3.8p ps=28.64u pd=23.04u"}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=f0}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=d0}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {IF 1, 8 nMOS units, sets VBN} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R0 model=rppd spiceprefix=X w=0.5u l=136.2u b=0 body=VSS}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=d0}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {70 kOhm, unit degeneration for 1 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=Rf model=rppd spiceprefix=X w=0.5u l=100u b=0 body=VSS}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1080 30 0 0 {name=l12 sig_type=std_logic lab=VBN}
T {52 kOhm, filters VBN with the sink gates that it drives} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mn1 model=sg13_lv_nmos spiceprefix=X w=10u l=16u ng=4 m="1 as=2.65p ad=1.9p ps=17.12u pd=11.52u"}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 30 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {IF 1, 4 nMOS units (0.5 uA)} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=272.5u b=0 body=VSS}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1800 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {140 kOhm, unit degeneration} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Mnc1 model=sg13_lv_nmos spiceprefix=X w=3.75u l=6u ng=4 m="1 as=0.9937p ad=0.7125p ps=7.745u pd=5.27u"}
C {lab_pin.sym} 20 210 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 240 0 0 {name=l20 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 240 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {IF 1, 4 nMOS cascode units} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=Mpc1 model=sg13_lv_pmos spiceprefix=X w=3.2u l=2u ng=4 m="1 as=0.848p ad=0.608p ps=6.92u pd=4.72u"}
C {lab_pin.sym} 380 270 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 340 240 0 0 {name=l24 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 380 210 0 0 {name=l25 sig_type=std_logic lab=y1}
C {lab_pin.sym} 380 240 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {IF 1.6, 4 pMOS cascode units} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=Mp1 model=sg13_lv_pmos spiceprefix=X w=15u l=12u ng=4 m="1 as=3.975p ad=2.85p ps=24.62u pd=16.52u"}
C {lab_pin.sym} 740 270 0 0 {name=l27 sig_type=std_logic lab=y1}
C {lab_pin.sym} 700 240 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 210 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 240 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {IF 2, 4 pMOS units, sets VBP} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=Mp2 model=sg13_lv_pmos spiceprefix=X w=7.5u l=12u ng=2 m="1 as=2.55p ad=1.425p ps=16.36u pd=8.26u"}
C {lab_pin.sym} 1100 270 0 0 {name=l31 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1060 240 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1100 210 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 240 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {IF 2, 2 pMOS units (0.25 uA)} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=Mpc2 model=sg13_lv_pmos spiceprefix=X w=1.6u l=2u ng=2 m="1 as=0.544p ad=0.304p ps=4.56u pd=2.36u"}
C {lab_pin.sym} 1460 270 0 0 {name=l35 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1420 240 0 0 {name=l36 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1460 210 0 0 {name=l37 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1460 240 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {IF 1.6, 2 pMOS cascode units} 1400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=Md2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=21u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1820 210 0 0 {name=l39 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1780 240 0 0 {name=l40 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1820 270 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 240 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {IF 21, puts the folding nodes near 0.23 V} 1760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mn3 model=sg13_lv_nmos spiceprefix=X w=5u l=16u ng=2 m="1 as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {lab_pin.sym} 20 450 0 0 {name=l43 sig_type=std_logic lab=f3}
C {lab_pin.sym} -20 480 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 510 0 0 {name=l45 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 480 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {IF 1, 2 nMOS units (0.25 uA)} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 480 0 0 {name=R3 model=rppd spiceprefix=X w=0.5u l=545u b=0 body=VSS}
C {lab_pin.sym} 360 450 0 0 {name=l47 sig_type=std_logic lab=d3}
C {lab_pin.sym} 360 510 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {280 kOhm, unit degeneration} 320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=Mnc3 model=sg13_lv_nmos spiceprefix=X w=1.88u l=6u ng=2 m="1 as=0.6392p ad=0.3572p ps=5.12u pd=2.64u"}
C {lab_pin.sym} 740 450 0 0 {name=l49 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 700 480 0 0 {name=l50 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 510 0 0 {name=l51 sig_type=std_logic lab=f3}
C {lab_pin.sym} 740 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {IF 1, 2 nMOS cascode units} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=Md3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1100 510 0 0 {name=l53 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1060 480 0 0 {name=l54 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1100 450 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 480 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {IF 17, puts the pMOS sources 0.16 V below VDD} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=Mn4 model=sg13_lv_nmos spiceprefix=X w=4u l=16u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 1460 450 0 0 {name=l57 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1420 480 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 510 0 0 {name=l59 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1460 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {IF 1, 1.6 nMOS units (0.2 uA) by width, the DAC's reference} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 480 0 0 {name=R4 model=rppd spiceprefix=X w=0.5u l=681u b=0 body=VSS}
C {lab_pin.sym} 1800 450 0 0 {name=l61 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1800 510 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {350 kOhm, degeneration scaled to 1.6 units} 1760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mnc4 model=sg13_lv_nmos spiceprefix=X w=1.5u l=6u ng=2 m="1 as=0.51p ad=0.285p ps=4.36u pd=2.26u"}
C {lab_pin.sym} 20 690 0 0 {name=l63 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} -20 720 0 0 {name=l64 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 750 0 0 {name=l65 sig_type=std_logic lab=f4}
C {lab_pin.sym} 20 720 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {IF 1, 1.6 nMOS cascode units} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=Msp model=sg13_lv_pmos spiceprefix=X w=0.3u l=40u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 380 750 0 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 720 0 0 {name=l68 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 380 690 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 720 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {IF 15, long for a pull-up of about 25 nA} 320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=Msd model=sg13_lv_nmos spiceprefix=X w=0.3u l=60u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 740 690 0 0 {name=l71 sig_type=std_logic lab=x}
C {lab_pin.sym} 700 720 0 0 {name=l72 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 750 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 720 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {triode in operation, long so that it trips near VBNC = 0.35 V} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 720 0 0 {name=Ms1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1100 690 0 0 {name=l75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 720 0 0 {name=l76 sig_type=std_logic lab=x}
C {lab_pin.sym} 1100 750 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 720 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {off in operation, turns on the pMOS mirrors at power-up} 1040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=Ms2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1460 690 0 0 {name=l79 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1420 720 0 0 {name=l80 sig_type=std_logic lab=x}
C {lab_pin.sym} 1460 750 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 720 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {off in operation, turns on the pMOS cascodes at power-up} 1400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 720 0 0 {name=Rs3 model=rhigh spiceprefix=X w=0.5u l=20u b=0 body=VSS}
C {lab_pin.sym} 1800 690 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 750 0 0 {name=l84 sig_type=std_logic lab=s3}
T {60 kOhm, string of four for 5 uA} 1760 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=Rs2 model=rhigh spiceprefix=X w=0.5u l=20u b=0 body=VSS}
C {lab_pin.sym} 0 930 0 0 {name=l85 sig_type=std_logic lab=s3}
C {lab_pin.sym} 0 990 0 0 {name=l86 sig_type=std_logic lab=VCMO}
T {60 kOhm} -40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 960 0 0 {name=Rs1 model=rhigh spiceprefix=X w=0.5u l=20u b=0 body=VSS}
C {lab_pin.sym} 360 930 0 0 {name=l87 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 360 990 0 0 {name=l88 sig_type=std_logic lab=VCMI}
T {60 kOhm} 320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 960 0 0 {name=Rs0 model=rhigh spiceprefix=X w=0.5u l=20u b=0 body=VSS}
C {lab_pin.sym} 720 930 0 0 {name=l89 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 720 990 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {60 kOhm} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 960 0 0 {name=Co model=cap_cmim spiceprefix=X w=44.72u l=44.72u}
C {lab_pin.sym} 1080 930 0 0 {name=l91 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1080 990 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {3 pF decoupling} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=Ci model=cap_cmim spiceprefix=X w=44.72u l=44.72u}
C {lab_pin.sym} 1440 930 0 0 {name=l93 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1440 990 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {3 pF decoupling} 1400 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l95 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 1430 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1400 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 120 1370 0 0 {name=l97 sig_type=std_logic lab=IREF_DAC}
C {lab_pin.sym} 120 1430 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1400 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 240 1370 0 0 {name=l99 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 1430 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1400 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 1370 0 0 {name=l101 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 360 1430 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1400 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 1370 0 0 {name=l103 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 1430 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1400 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l105 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 600 1430 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1400 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l107 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 720 1430 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1400 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l109 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 840 1430 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1400 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l111 sig_type=std_logic lab=d0}
C {lab_pin.sym} 960 1430 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1400 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l113 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1080 1430 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l115 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1200 1430 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1400 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l117 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1320 1430 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1520 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 0 1490 0 0 {name=l119 sig_type=std_logic lab=f0}
C {lab_pin.sym} 0 1550 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1520 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 120 1490 0 0 {name=l121 sig_type=std_logic lab=f1}
C {lab_pin.sym} 120 1550 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1520 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 240 1490 0 0 {name=l123 sig_type=std_logic lab=f3}
C {lab_pin.sym} 240 1550 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1520 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 360 1490 0 0 {name=l125 sig_type=std_logic lab=f4}
C {lab_pin.sym} 360 1550 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1520 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 480 1490 0 0 {name=l127 sig_type=std_logic lab=s3}
C {lab_pin.sym} 480 1550 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1520 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 600 1490 0 0 {name=l129 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 1550 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1520 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 720 1490 0 0 {name=l131 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 1550 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1520 0 0 {name=Cw20 value=2f m=1}
C {lab_pin.sym} 840 1490 0 0 {name=l133 sig_type=std_logic lab=y2}
C {lab_pin.sym} 840 1550 0 0 {name=l134 sig_type=std_logic lab=VSS}
