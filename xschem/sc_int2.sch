v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/sc_int2.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=X1P}
C {ipin.sym} -300 20 0 0 {name=p2 lab=X1N}
C {ipin.sym} -300 40 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -300 60 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -300 80 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -300 100 0 0 {name=p6 lab=VCMO}
C {iopin.sym} -300 120 0 0 {name=p7 lab=OTAP}
C {iopin.sym} -300 140 0 0 {name=p8 lab=OTAN}
C {iopin.sym} -300 160 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -300 180 0 0 {name=p10 lab=OUTN}
C {ipin.sym} -300 200 0 0 {name=p11 lab=PH1}
C {ipin.sym} -300 220 0 0 {name=p12 lab=PH1B}
C {ipin.sym} -300 240 0 0 {name=p13 lab=PH2}
C {ipin.sym} -300 260 0 0 {name=p14 lab=PH2B}
C {ipin.sym} -300 280 0 0 {name=p15 lab=PH1S}
C {ipin.sym} -300 300 0 0 {name=p16 lab=PH1SB}
C {ipin.sym} -300 320 0 0 {name=p17 lab=PH1E}
C {ipin.sym} -300 340 0 0 {name=p18 lab=PH2E}
C {ipin.sym} -300 360 0 0 {name=p19 lab=REFP}
C {ipin.sym} -300 380 0 0 {name=p20 lab=REFPB}
C {ipin.sym} -300 400 0 0 {name=p21 lab=REFN}
C {ipin.sym} -300 420 0 0 {name=p22 lab=REFNB}
C {ipin.sym} -300 440 0 0 {name=p23 lab=RST2}
C {ipin.sym} -300 460 0 0 {name=p24 lab=RST2B}
C {iopin.sym} -300 480 0 0 {name=p25 lab=VDD}
C {iopin.sym} -300 500 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mxp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {switch, IC 8 at mid-rail, 1 pF settles in under 100 ns} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=Mxp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=ap}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {switch} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mxn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=an}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {switch} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mxn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {switch} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Map_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {switch to the common mode in phase 2} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Map_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {switch} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Man_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {switch} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=Man_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 270 0 0 {name=l29 sig_type=std_logic lab=an}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 380 210 0 0 {name=l31 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 380 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {switch} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=Mbp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 210 0 0 {name=l33 sig_type=std_logic lab=bp}
C {lab_pin.sym} 700 240 0 0 {name=l34 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 740 270 0 0 {name=l35 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 740 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {rest at the common mode} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=Mbp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1100 270 0 0 {name=l37 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1060 240 0 0 {name=l38 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1100 210 0 0 {name=l39 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1100 240 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {switch} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=Mbn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 210 0 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1420 240 0 0 {name=l42 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1460 270 0 0 {name=l43 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1460 240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {switch} 1400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=Mbn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 270 0 0 {name=l45 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1780 240 0 0 {name=l46 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1820 210 0 0 {name=l47 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 1820 240 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {switch} 1760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mrpp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 450 0 0 {name=l49 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 20 510 0 0 {name=l51 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {reference switch} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=Mrpp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 510 0 0 {name=l53 sig_type=std_logic lab=bp}
C {lab_pin.sym} 340 480 0 0 {name=l54 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 380 450 0 0 {name=l55 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 380 480 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {reference switch} 320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=Mrpn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 450 0 0 {name=l57 sig_type=std_logic lab=bp}
C {lab_pin.sym} 700 480 0 0 {name=l58 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 740 510 0 0 {name=l59 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 740 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {reference switch} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=Mrpn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1100 510 0 0 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1060 480 0 0 {name=l62 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 1100 450 0 0 {name=l63 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1100 480 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {reference switch} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=Mrnp_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 450 0 0 {name=l65 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1420 480 0 0 {name=l66 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1460 510 0 0 {name=l67 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1460 480 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {reference switch, crossed} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=Mrnp_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 510 0 0 {name=l69 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1780 480 0 0 {name=l70 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 1820 450 0 0 {name=l71 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1820 480 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {reference switch, crossed} 1760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Mrnn_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 720 0 0 {name=l74 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 20 750 0 0 {name=l75 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 20 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {reference switch, crossed} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=Mrnn_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 750 0 0 {name=l77 sig_type=std_logic lab=bn}
C {lab_pin.sym} 340 720 0 0 {name=l78 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 380 690 0 0 {name=l79 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 380 720 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {reference switch, crossed} 320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=Cap1 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 720 690 0 0 {name=l81 sig_type=std_logic lab=rp}
C {lab_pin.sym} 720 750 0 0 {name=l82 sig_type=std_logic lab=ap}
T {Cs2a unit, 0.25 pF} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 720 0 0 {name=Cap2 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1080 690 0 0 {name=l83 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 750 0 0 {name=l84 sig_type=std_logic lab=ap}
T {Cs2a unit} 1040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 720 0 0 {name=Cap3 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1440 690 0 0 {name=l85 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1440 750 0 0 {name=l86 sig_type=std_logic lab=ap}
T {Cs2a unit} 1400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 720 0 0 {name=Cap4 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1800 690 0 0 {name=l87 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1800 750 0 0 {name=l88 sig_type=std_logic lab=ap}
T {Cs2a unit} 1760 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Can1 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 0 930 0 0 {name=l89 sig_type=std_logic lab=rn}
C {lab_pin.sym} 0 990 0 0 {name=l90 sig_type=std_logic lab=an}
T {Cs2a unit} -40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 960 0 0 {name=Can2 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 360 930 0 0 {name=l91 sig_type=std_logic lab=rn}
C {lab_pin.sym} 360 990 0 0 {name=l92 sig_type=std_logic lab=an}
T {Cs2a unit} 320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=Can3 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 720 930 0 0 {name=l93 sig_type=std_logic lab=rn}
C {lab_pin.sym} 720 990 0 0 {name=l94 sig_type=std_logic lab=an}
T {Cs2a unit} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 960 0 0 {name=Can4 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1080 930 0 0 {name=l95 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1080 990 0 0 {name=l96 sig_type=std_logic lab=an}
T {Cs2a unit} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=Cbp model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1440 930 0 0 {name=l97 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1440 990 0 0 {name=l98 sig_type=std_logic lab=bp}
T {Cs2b unit} 1400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=Cbn model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1800 930 0 0 {name=l99 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1800 990 0 0 {name=l100 sig_type=std_logic lab=bn}
T {Cs2b unit} 1760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mcmp model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 1170 0 0 {name=l101 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 1200 0 0 {name=l102 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 20 1230 0 0 {name=l103 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {switch at 0.3 V, IC 60 on} -40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=Mcmn model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 380 1170 0 0 {name=l105 sig_type=std_logic lab=rn}
C {lab_pin.sym} 340 1200 0 0 {name=l106 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 380 1230 0 0 {name=l107 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 380 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {switch at 0.3 V} 320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=Msump model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 740 1170 0 0 {name=l109 sig_type=std_logic lab=rp}
C {lab_pin.sym} 700 1200 0 0 {name=l110 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 740 1230 0 0 {name=l111 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 740 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {switch at 0.3 V, to the summing node} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=Msumn model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1100 1170 0 0 {name=l113 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1060 1200 0 0 {name=l114 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 1100 1230 0 0 {name=l115 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1100 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {switch at 0.3 V} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=Cip1 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1440 1170 0 0 {name=l117 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 1440 1230 0 0 {name=l118 sig_type=std_logic lab=OUTP}
T {Ci2 unit, 0.25 pF} 1400 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=Cip2 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1800 1170 0 0 {name=l119 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 1800 1230 0 0 {name=l120 sig_type=std_logic lab=OUTP}
T {Ci2 unit} 1760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=Cip3 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 0 1410 0 0 {name=l121 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 0 1470 0 0 {name=l122 sig_type=std_logic lab=OUTP}
T {Ci2 unit} -40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1440 0 0 {name=Cip4 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 360 1410 0 0 {name=l123 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 360 1470 0 0 {name=l124 sig_type=std_logic lab=OUTP}
T {Ci2 unit} 320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1440 0 0 {name=Cin1 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 720 1410 0 0 {name=l125 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 720 1470 0 0 {name=l126 sig_type=std_logic lab=OUTN}
T {Ci2 unit} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1440 0 0 {name=Cin2 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1080 1410 0 0 {name=l127 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1080 1470 0 0 {name=l128 sig_type=std_logic lab=OUTN}
T {Ci2 unit} 1040 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1440 0 0 {name=Cin3 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1440 1410 0 0 {name=l129 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1440 1470 0 0 {name=l130 sig_type=std_logic lab=OUTN}
T {Ci2 unit} 1400 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1440 0 0 {name=Cin4 model=cap_cmim spiceprefix=X w=12.9u l=12.9u}
C {lab_pin.sym} 1800 1410 0 0 {name=l131 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1800 1470 0 0 {name=l132 sig_type=std_logic lab=OUTN}
T {Ci2 unit} 1760 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=Mrstp model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 1650 0 0 {name=l133 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} -20 1680 0 0 {name=l134 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 20 1710 0 0 {name=l135 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 1680 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {summing node clamp} -40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1680 0 0 {name=Mrstn model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m="1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 380 1650 0 0 {name=l137 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 340 1680 0 0 {name=l138 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 380 1710 0 0 {name=l139 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 380 1680 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {summing node clamp} 320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=Mrq_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 1650 0 0 {name=l141 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 1680 0 0 {name=l142 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 740 1710 0 0 {name=l143 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 740 1680 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {output short, the OTA's CMFB holds VCMO} 680 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1680 0 0 {name=Mrq_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1100 1710 0 0 {name=l145 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 1680 0 0 {name=l146 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 1100 1650 0 0 {name=l147 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1100 1680 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {output short} 1040 1720 0 0 0.2 0.2 {}
C {capa.sym} 0 2120 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 2090 0 0 {name=l149 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 0 2150 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2120 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 120 2090 0 0 {name=l151 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 120 2150 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2120 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 240 2090 0 0 {name=l153 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 2150 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2120 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 2090 0 0 {name=l155 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 360 2150 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2120 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 2090 0 0 {name=l157 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 480 2150 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2120 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 600 2090 0 0 {name=l159 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 600 2150 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2120 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 720 2090 0 0 {name=l161 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 720 2150 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2120 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 2090 0 0 {name=l163 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 840 2150 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2120 0 0 {name=Cw9 value=5f m=1}
C {lab_pin.sym} 960 2090 0 0 {name=l165 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 960 2150 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2120 0 0 {name=Cw10 value=5f m=1}
C {lab_pin.sym} 1080 2090 0 0 {name=l167 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1080 2150 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2120 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 1200 2090 0 0 {name=l169 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1200 2150 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2120 0 0 {name=Cw12 value=5f m=1}
C {lab_pin.sym} 1320 2090 0 0 {name=l171 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 1320 2150 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2240 0 0 {name=Cw13 value=5f m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l173 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 0 2270 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2240 0 0 {name=Cw14 value=5f m=1}
C {lab_pin.sym} 120 2210 0 0 {name=l175 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 120 2270 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2240 0 0 {name=Cw15 value=5f m=1}
C {lab_pin.sym} 240 2210 0 0 {name=l177 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 240 2270 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2240 0 0 {name=Cw16 value=5f m=1}
C {lab_pin.sym} 360 2210 0 0 {name=l179 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 360 2270 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2240 0 0 {name=Cw17 value=5f m=1}
C {lab_pin.sym} 480 2210 0 0 {name=l181 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 480 2270 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2240 0 0 {name=Cw18 value=5f m=1}
C {lab_pin.sym} 600 2210 0 0 {name=l183 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 600 2270 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2240 0 0 {name=Cw19 value=5f m=1}
C {lab_pin.sym} 720 2210 0 0 {name=l185 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 720 2270 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2240 0 0 {name=Cw20 value=5f m=1}
C {lab_pin.sym} 840 2210 0 0 {name=l187 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 840 2270 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2240 0 0 {name=Cw21 value=5f m=1}
C {lab_pin.sym} 960 2210 0 0 {name=l189 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 960 2270 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2240 0 0 {name=Cw22 value=5f m=1}
C {lab_pin.sym} 1080 2210 0 0 {name=l191 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1080 2270 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2240 0 0 {name=Cw23 value=5f m=1}
C {lab_pin.sym} 1200 2210 0 0 {name=l193 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1200 2270 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2240 0 0 {name=Cw24 value=5f m=1}
C {lab_pin.sym} 1320 2210 0 0 {name=l195 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 1320 2270 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2360 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 0 2330 0 0 {name=l197 sig_type=std_logic lab=an}
C {lab_pin.sym} 0 2390 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2360 0 0 {name=Cw26 value=2f m=1}
C {lab_pin.sym} 120 2330 0 0 {name=l199 sig_type=std_logic lab=ap}
C {lab_pin.sym} 120 2390 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2360 0 0 {name=Cw27 value=2f m=1}
C {lab_pin.sym} 240 2330 0 0 {name=l201 sig_type=std_logic lab=bn}
C {lab_pin.sym} 240 2390 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2360 0 0 {name=Cw28 value=2f m=1}
C {lab_pin.sym} 360 2330 0 0 {name=l203 sig_type=std_logic lab=bp}
C {lab_pin.sym} 360 2390 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2360 0 0 {name=Cw29 value=2f m=1}
C {lab_pin.sym} 480 2330 0 0 {name=l205 sig_type=std_logic lab=rn}
C {lab_pin.sym} 480 2390 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2360 0 0 {name=Cw30 value=2f m=1}
C {lab_pin.sym} 600 2330 0 0 {name=l207 sig_type=std_logic lab=rp}
C {lab_pin.sym} 600 2390 0 0 {name=l208 sig_type=std_logic lab=VSS}
