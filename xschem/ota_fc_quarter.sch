v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/ota_fc_quarter.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 20 0 0 {name=p2 lab=INN}
C {opin.sym} -300 40 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 60 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 80 0 0 {name=p5 lab=VCMO}
C {iopin.sym} -300 100 0 0 {name=p6 lab=CMC}
C {ipin.sym} -300 120 0 0 {name=p7 lab=VBP}
C {ipin.sym} -300 140 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -300 160 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -300 180 0 0 {name=p10 lab=VBN}
C {ipin.sym} -300 200 0 0 {name=p11 lab=PH1}
C {ipin.sym} -300 220 0 0 {name=p12 lab=PH1B}
C {ipin.sym} -300 240 0 0 {name=p13 lab=PH2}
C {ipin.sym} -300 260 0 0 {name=p14 lab=PH2B}
C {iopin.sym} -300 280 0 0 {name=p15 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtail model=sg13_lv_pmos spiceprefix=X w=37.5u l=12u ng=10 m="1 as=8.25p ad=7.125p ps=49.4u pd=41.3u"}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IF 2, 10 pMOS units (1.25 uA)} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=54u l=1.2u ng=6 m="1 as=12.96p ad=10.26p ps=74.88u pd=56.28u"}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {IF 0.07, quarter of the ota_fc pair} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=54u l=1.2u ng=6 m="1 as=12.96p ad=10.26p ps=74.88u pd=56.28u"}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {IF 0.07, matched to XM1} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MtopP model=sg13_lv_pmos spiceprefix=X w=18.75u l=12u ng=5 m="1 as=4.125p ad=4.125p ps=24.7u pd=24.7u"}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {IF 2, 5 pMOS units (0.625 uA)} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MtopN model=sg13_lv_pmos spiceprefix=X w=18.75u l=12u ng=5 m="1 as=4.125p ad=4.125p ps=24.7u pd=24.7u"}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {IF 2, 5 pMOS units (0.625 uA)} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=McpP model=sg13_lv_pmos spiceprefix=X w=4u l=2u ng=5 m="1 as=0.88p ad=0.88p ps=7u pd=7u"}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {IF 1.6, 5 pMOS cascode units} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=McpN model=sg13_lv_pmos spiceprefix=X w=4u l=2u ng=5 m="1 as=0.88p ad=0.88p ps=7u pd=7u"}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 210 0 0 {name=l27 sig_type=std_logic lab=topn}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {IF 1.6, 5 pMOS cascode units} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 240 0 0 {name=McnP model=sg13_lv_nmos spiceprefix=X w=4.69u l=6u ng=5 m="1 as=1.032p ad=1.032p ps=7.828u pd=7.828u"}
C {lab_pin.sym} 380 210 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 380 270 0 0 {name=l31 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 380 240 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {IF 1, 5 nMOS cascode units} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=McnN model=sg13_lv_nmos spiceprefix=X w=4.69u l=6u ng=5 m="1 as=1.032p ad=1.032p ps=7.828u pd=7.828u"}
C {lab_pin.sym} 740 210 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 240 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 740 270 0 0 {name=l35 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 740 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {IF 1, 5 nMOS cascode units} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=MsP model=sg13_lv_nmos spiceprefix=X w=20.48u l=16u ng=8 m="1 as=4.659p ad=3.891p ps=29.24u pd=23.52u"}
C {lab_pin.sym} 1100 210 0 0 {name=l37 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1060 240 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1100 270 0 0 {name=l39 sig_type=std_logic lab=degp}
C {lab_pin.sym} 1100 240 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {IF 1, 8 nMOS units (1 uA), 2.4 % wide so that CMC sits at VBN} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MsN model=sg13_lv_nmos spiceprefix=X w=20.48u l=16u ng=8 m="1 as=4.659p ad=3.891p ps=29.24u pd=23.52u"}
C {lab_pin.sym} 1460 210 0 0 {name=l41 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1420 240 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1460 270 0 0 {name=l43 sig_type=std_logic lab=degn}
C {lab_pin.sym} 1460 240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {IF 1, 8 nMOS units (1 uA), 2.4 % wide so that CMC sits at VBN} 1400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MtP model=sg13_lv_nmos spiceprefix=X w=5u l=16u ng=2 m="1 as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {lab_pin.sym} 1820 210 0 0 {name=l45 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1780 240 0 0 {name=l46 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1820 270 0 0 {name=l47 sig_type=std_logic lab=degp}
C {lab_pin.sym} 1820 240 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {IF 1, 2 nMOS units (0.25 uA), the share that the CMFB trims} 1760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MtN model=sg13_lv_nmos spiceprefix=X w=5u l=16u ng=2 m="1 as=1.7p ad=0.95p ps=11.36u pd=5.76u"}
C {lab_pin.sym} 20 450 0 0 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 510 0 0 {name=l51 sig_type=std_logic lab=degn}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {IF 1, 2 nMOS units (0.25 uA), the share that the CMFB trims} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 480 0 0 {name=RdP model=rppd spiceprefix=X w=0.5u l=109u b=0 body=VSS}
C {lab_pin.sym} 360 450 0 0 {name=l53 sig_type=std_logic lab=degp}
C {lab_pin.sym} 360 510 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {56 kOhm, 70 mV as in ota_fc} 320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=RdN model=rppd spiceprefix=X w=0.5u l=109u b=0 body=VSS}
C {lab_pin.sym} 720 450 0 0 {name=l55 sig_type=std_logic lab=degn}
C {lab_pin.sym} 720 510 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {56 kOhm, matched to XRdP} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 480 0 0 {name=CcP model=cap_cmim spiceprefix=X w=7.07u l=7.07u}
C {lab_pin.sym} 1080 450 0 0 {name=l57 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1080 510 0 0 {name=l58 sig_type=std_logic lab=OUTP}
T {75 fF sense capacitor} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 480 0 0 {name=CcN model=cap_cmim spiceprefix=X w=7.07u l=7.07u}
C {lab_pin.sym} 1440 450 0 0 {name=l59 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1440 510 0 0 {name=l60 sig_type=std_logic lab=OUTN}
T {75 fF sense capacitor} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 480 0 0 {name=CsP model=cap_cmim spiceprefix=X w=5.77u l=5.77u}
C {lab_pin.sym} 1800 450 0 0 {name=l61 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 1800 510 0 0 {name=l62 sig_type=std_logic lab=csbp}
T {50 fF refresh capacitor} 1760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CsN model=cap_cmim spiceprefix=X w=5.77u l=5.77u}
C {lab_pin.sym} 0 690 0 0 {name=l63 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 0 750 0 0 {name=l64 sig_type=std_logic lab=csbn}
T {50 fF refresh capacitor} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 720 0 0 {name=S1nP model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 380 690 0 0 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 720 0 0 {name=l66 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 380 750 0 0 {name=l67 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 380 720 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {switch, minimum length} 320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=S1pP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 750 0 0 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 720 0 0 {name=l70 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 740 690 0 0 {name=l71 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 740 720 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {switch, minimum length} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 720 0 0 {name=S2nP model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1100 690 0 0 {name=l73 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1060 720 0 0 {name=l74 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1100 750 0 0 {name=l75 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 1100 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {switch, minimum length} 1040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=S2pP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 750 0 0 {name=l77 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1420 720 0 0 {name=l78 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1460 690 0 0 {name=l79 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 1460 720 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {switch, minimum length} 1400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=S3P model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1820 690 0 0 {name=l81 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1780 720 0 0 {name=l82 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1820 750 0 0 {name=l83 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 1820 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {switch near 0.3 V, nMOS only} 1760 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=S4P model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 930 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 960 0 0 {name=l86 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 990 0 0 {name=l87 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 20 960 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {switch near 0.3 V, nMOS only} -40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=S1nN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 380 930 0 0 {name=l89 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 960 0 0 {name=l90 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 380 990 0 0 {name=l91 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 380 960 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {switch, minimum length} 320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=S1pN model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 990 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 960 0 0 {name=l94 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 740 930 0 0 {name=l95 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 740 960 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {switch, minimum length} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=S2nN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1100 930 0 0 {name=l97 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1060 960 0 0 {name=l98 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1100 990 0 0 {name=l99 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 1100 960 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {switch, minimum length} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=S2pN model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 990 0 0 {name=l101 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1420 960 0 0 {name=l102 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1460 930 0 0 {name=l103 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 1460 960 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {switch, minimum length} 1400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=S3N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1820 930 0 0 {name=l105 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1780 960 0 0 {name=l106 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1820 990 0 0 {name=l107 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 1820 960 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {switch near 0.3 V, nMOS only} 1760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=S4N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 1170 0 0 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 1200 0 0 {name=l110 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1230 0 0 {name=l111 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 20 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {switch near 0.3 V, nMOS only} -40 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1640 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 1610 0 0 {name=l113 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 0 1670 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1640 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 120 1610 0 0 {name=l115 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 1670 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1640 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 240 1610 0 0 {name=l117 sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 1670 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1640 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 1610 0 0 {name=l119 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 1670 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1640 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 1610 0 0 {name=l121 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 1670 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1640 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 600 1610 0 0 {name=l123 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 600 1670 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1640 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 720 1610 0 0 {name=l125 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 720 1670 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1640 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 1610 0 0 {name=l127 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 840 1670 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1640 0 0 {name=Cw9 value=5f m=1}
C {lab_pin.sym} 960 1610 0 0 {name=l129 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 960 1670 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1640 0 0 {name=Cw10 value=5f m=1}
C {lab_pin.sym} 1080 1610 0 0 {name=l131 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1080 1670 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1640 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 1200 1610 0 0 {name=l133 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1200 1670 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1640 0 0 {name=Cw12 value=5f m=1}
C {lab_pin.sym} 1320 1610 0 0 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 1670 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1760 0 0 {name=Cw13 value=5f m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l137 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 0 1790 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1760 0 0 {name=Cw14 value=5f m=1}
C {lab_pin.sym} 120 1730 0 0 {name=l139 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 120 1790 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1760 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 240 1730 0 0 {name=l141 sig_type=std_logic lab=csbn}
C {lab_pin.sym} 240 1790 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1760 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 360 1730 0 0 {name=l143 sig_type=std_logic lab=csbp}
C {lab_pin.sym} 360 1790 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1760 0 0 {name=Cw17 value=2f m=1}
C {lab_pin.sym} 480 1730 0 0 {name=l145 sig_type=std_logic lab=cstn}
C {lab_pin.sym} 480 1790 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1760 0 0 {name=Cw18 value=2f m=1}
C {lab_pin.sym} 600 1730 0 0 {name=l147 sig_type=std_logic lab=cstp}
C {lab_pin.sym} 600 1790 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1760 0 0 {name=Cw19 value=2f m=1}
C {lab_pin.sym} 720 1730 0 0 {name=l149 sig_type=std_logic lab=degn}
C {lab_pin.sym} 720 1790 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1760 0 0 {name=Cw20 value=2f m=1}
C {lab_pin.sym} 840 1730 0 0 {name=l151 sig_type=std_logic lab=degp}
C {lab_pin.sym} 840 1790 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1760 0 0 {name=Cw21 value=2f m=1}
C {lab_pin.sym} 960 1730 0 0 {name=l153 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 960 1790 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1760 0 0 {name=Cw22 value=2f m=1}
C {lab_pin.sym} 1080 1730 0 0 {name=l155 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1080 1790 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1760 0 0 {name=Cw23 value=2f m=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l157 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 1790 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1760 0 0 {name=Cw24 value=2f m=1}
C {lab_pin.sym} 1320 1730 0 0 {name=l159 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1320 1790 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1880 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 0 1850 0 0 {name=l161 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 1910 0 0 {name=l162 sig_type=std_logic lab=VSS}
