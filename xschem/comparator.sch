v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/comparator.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 20 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 40 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 60 0 0 {name=p4 lab=Q}
C {opin.sym} -300 80 0 0 {name=p5 lab=QB}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=TAIL model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IF 160 in triode, W/L 0.3 holds the pair near 8 uA a side} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=INP model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=2 m="1 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=DP}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {IF 5 at VCMO, WL 2 um2 for a pair sigma of 3.9 mV} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=INN model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=2 m="1 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {IF 5 at VCMO, matched to XINP} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=LATNP model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.3u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {IF 6, L 0.3u keeps its share of the offset under 3 mV} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=LATNN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.3u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {IF 6, matched to XLATNP} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=LATPP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.3u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {IF 10, turns on last, so its mismatch is divided most} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=LATPN model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.3u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 20 210 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {IF 10, matched to XLATPP} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=RSTLP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 380 270 0 0 {name=l29 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 210 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {IF 70 switch, precharges in under 2 ns with little load} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=RSTLN model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 740 270 0 0 {name=l33 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 700 240 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 210 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 240 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {IF 70 switch, as XRSTLP} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=RSTDP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1100 270 0 0 {name=l37 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1060 240 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1100 210 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 240 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {IF 70 switch, clears the pair drains every cycle} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=RSTDN model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1460 270 0 0 {name=l41 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1420 240 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1460 210 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 240 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {IF 70 switch, as XRSTDP} 1400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=SETINVP model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.3u ng=1 m="1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 1820 270 0 0 {name=l45 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1780 240 0 0 {name=l46 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 1820 210 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 240 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {IF 70 on, weak and long to pull the switching point down} 1760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=SETINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 450 0 0 {name=l49 sig_type=std_logic lab=SET}
C {lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 20 510 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {IF 100 on, strong to pull the switching point down} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=SETBUFP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 380 510 0 0 {name=l53 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 340 480 0 0 {name=l54 sig_type=std_logic lab=SET}
C {lab_pin.sym} 380 450 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {IF 70 on, drives one NAND input} 320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=SETBUFN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 740 450 0 0 {name=l57 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 700 480 0 0 {name=l58 sig_type=std_logic lab=SET}
C {lab_pin.sym} 740 510 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {IF 100 on, drives one NAND input} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=RESETINVP model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.3u ng=1 m="1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 1100 510 0 0 {name=l61 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1060 480 0 0 {name=l62 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1100 450 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 480 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {IF 70 on, mirror of XSETINVP} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=RESETINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1460 450 0 0 {name=l65 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1420 480 0 0 {name=l66 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 1460 510 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 480 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {IF 100 on, mirror of XSETINVN} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=RESETBUFP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1820 510 0 0 {name=l69 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1780 480 0 0 {name=l70 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1820 450 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 480 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {IF 70 on, mirror of XSETBUFP} 1760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=RESETBUFN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} -20 720 0 0 {name=l74 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 20 750 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {IF 100 on, mirror of XSETBUFN} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=SETP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 380 750 0 0 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 340 720 0 0 {name=l78 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 380 690 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 720 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {IF 70 on, raises Q and its loads within 1 ns} 320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=HOLDP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 740 750 0 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 700 720 0 0 {name=l82 sig_type=std_logic lab=QB}
C {lab_pin.sym} 740 690 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 720 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {IF 70 on, as XSETP} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 720 0 0 {name=HOLDN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1100 690 0 0 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 720 0 0 {name=l86 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1100 750 0 0 {name=l87 sig_type=std_logic lab=QX}
C {lab_pin.sym} 1100 720 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {IF 100 on, late feedback input next to the output} 1040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=SETN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1460 690 0 0 {name=l89 sig_type=std_logic lab=QX}
C {lab_pin.sym} 1420 720 0 0 {name=l90 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 1460 750 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 720 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {IF 100 on, twice the pMOS width for the series pair} 1400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=RESETP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1820 750 0 0 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1780 720 0 0 {name=l94 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1820 690 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 720 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {IF 70 on, mirror of XSETP} 1760 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=HOLDBP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m="1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20 990 0 0 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 960 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 930 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {IF 70 on, mirror of XHOLDP} -40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=HOLDBN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 380 930 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 340 960 0 0 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 990 0 0 {name=l103 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 380 960 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {IF 100 on, mirror of XHOLDN} 320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=RESETN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m="1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {lab_pin.sym} 740 930 0 0 {name=l105 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 700 960 0 0 {name=l106 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 740 990 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 960 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {IF 100 on, mirror of XSETN} 680 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l109 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 1430 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1400 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 120 1370 0 0 {name=l111 sig_type=std_logic lab=DN}
C {lab_pin.sym} 120 1430 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1400 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 240 1370 0 0 {name=l113 sig_type=std_logic lab=DP}
C {lab_pin.sym} 240 1430 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1400 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 1370 0 0 {name=l115 sig_type=std_logic lab=INN}
C {lab_pin.sym} 360 1430 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1400 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 1370 0 0 {name=l117 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 1430 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1400 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l119 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} 600 1430 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1400 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l121 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 720 1430 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1400 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l123 sig_type=std_logic lab=Q}
C {lab_pin.sym} 840 1430 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1400 0 0 {name=Cw9 value=5f m=1}
C {lab_pin.sym} 960 1370 0 0 {name=l125 sig_type=std_logic lab=QB}
C {lab_pin.sym} 960 1430 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1400 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l127 sig_type=std_logic lab=QBX}
C {lab_pin.sym} 1080 1430 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l129 sig_type=std_logic lab=QX}
C {lab_pin.sym} 1200 1430 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1400 0 0 {name=Cw12 value=2f m=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l131 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1320 1430 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1520 0 0 {name=Cw13 value=2f m=1}
C {lab_pin.sym} 0 1490 0 0 {name=l133 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 0 1550 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1520 0 0 {name=Cw14 value=2f m=1}
C {lab_pin.sym} 120 1490 0 0 {name=l135 sig_type=std_logic lab=SET}
C {lab_pin.sym} 120 1550 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1520 0 0 {name=Cw15 value=2f m=1}
C {lab_pin.sym} 240 1490 0 0 {name=l137 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 240 1550 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1520 0 0 {name=Cw16 value=2f m=1}
C {lab_pin.sym} 360 1490 0 0 {name=l139 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 360 1550 0 0 {name=l140 sig_type=std_logic lab=VSS}
