v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/sc_int1.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 20 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 40 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -300 60 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -300 80 0 0 {name=p5 lab=VCMI}
C {iopin.sym} -300 100 0 0 {name=p6 lab=OTAP}
C {iopin.sym} -300 120 0 0 {name=p7 lab=OTAN}
C {iopin.sym} -300 140 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -300 160 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -300 180 0 0 {name=p10 lab=PH1S}
C {ipin.sym} -300 200 0 0 {name=p11 lab=PH1SB}
C {ipin.sym} -300 220 0 0 {name=p12 lab=PH1E}
C {ipin.sym} -300 240 0 0 {name=p13 lab=PH2E1}
C {ipin.sym} -300 260 0 0 {name=p14 lab=REFP}
C {ipin.sym} -300 280 0 0 {name=p15 lab=REFPB}
C {ipin.sym} -300 300 0 0 {name=p16 lab=REFN}
C {ipin.sym} -300 320 0 0 {name=p17 lab=REFNB}
C {ipin.sym} -300 340 0 0 {name=p18 lab=CALD}
C {ipin.sym} -300 360 0 0 {name=p19 lab=CALB}
C {ipin.sym} -300 380 0 0 {name=p20 lab=EQD}
C {ipin.sym} -300 400 0 0 {name=p21 lab=EQB}
C {ipin.sym} -300 420 0 0 {name=p22 lab=RSTS}
C {ipin.sym} -300 440 0 0 {name=p23 lab=RST1}
C {ipin.sym} -300 460 0 0 {name=p24 lab=RST1B}
C {iopin.sym} -300 480 0 0 {name=p25 lab=VDD}
C {iopin.sym} -300 500 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minp_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {switch, IC 8 at mid-rail on, 60 kOhm gate at ss -40 C} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=Minp_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m="1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=lp}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {switch, IC 10 on, twice the n width for equal Ron} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mrpp_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=lp}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {reference switch, same gate as the input} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mrpp_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m="1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {reference switch} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=Mrpn_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {reference switch} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mrpn_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m="1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {reference switch} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=Minn_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=ln}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {switch, as the positive side} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=Minn_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m="1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 380 270 0 0 {name=l29 sig_type=std_logic lab=ln}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 380 210 0 0 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 380 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {switch} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=Mrnp_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 740 210 0 0 {name=l33 sig_type=std_logic lab=ln}
C {lab_pin.sym} 700 240 0 0 {name=l34 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 740 270 0 0 {name=l35 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 740 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {reference switch, crossed} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=Mrnp_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m="1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 1100 270 0 0 {name=l37 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1060 240 0 0 {name=l38 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 1100 210 0 0 {name=l39 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1100 240 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {reference switch, crossed} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=Mrnn_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m="1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 1460 210 0 0 {name=l41 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1420 240 0 0 {name=l42 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1460 270 0 0 {name=l43 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1460 240 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {reference switch, crossed} 1400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=Mrnn_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m="1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 1820 270 0 0 {name=l45 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1780 240 0 0 {name=l46 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 1820 210 0 0 {name=l47 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1820 240 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {reference switch, crossed} 1760 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Csp1 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 0 450 0 0 {name=l49 sig_type=std_logic lab=rp}
C {lab_pin.sym} 0 510 0 0 {name=l50 sig_type=std_logic lab=lp}
T {Cs1 unit, 1.5 pF} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 480 0 0 {name=Csp2 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 360 450 0 0 {name=l51 sig_type=std_logic lab=rp}
C {lab_pin.sym} 360 510 0 0 {name=l52 sig_type=std_logic lab=lp}
T {Cs1 unit} 320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=Csn1 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 450 0 0 {name=l53 sig_type=std_logic lab=rn}
C {lab_pin.sym} 720 510 0 0 {name=l54 sig_type=std_logic lab=ln}
T {Cs1 unit} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 480 0 0 {name=Csn2 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 450 0 0 {name=l55 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1080 510 0 0 {name=l56 sig_type=std_logic lab=ln}
T {Cs1 unit} 1040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=Mcmp model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1460 450 0 0 {name=l57 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1420 480 0 0 {name=l58 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1460 510 0 0 {name=l59 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1460 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {switch at 0.3 V, IC 60 on, Ron near 3 kOhm} 1400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=Mcmn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 450 0 0 {name=l61 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1780 480 0 0 {name=l62 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1820 510 0 0 {name=l63 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1820 480 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {switch at 0.3 V} 1760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Msump model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20 690 0 0 {name=l65 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 720 0 0 {name=l66 sig_type=std_logic lab=PH2E1}
C {lab_pin.sym} 20 750 0 0 {name=l67 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 720 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {switch at 0.3 V, to the summing node} -40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 720 0 0 {name=Msumn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 690 0 0 {name=l69 sig_type=std_logic lab=rn}
C {lab_pin.sym} 340 720 0 0 {name=l70 sig_type=std_logic lab=PH2E1}
C {lab_pin.sym} 380 750 0 0 {name=l71 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 720 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {switch at 0.3 V} 320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 720 0 0 {name=Cip1 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 690 0 0 {name=l73 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 750 0 0 {name=l74 sig_type=std_logic lab=OUTP}
T {Ci1 unit, 1.5 pF} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 720 0 0 {name=Cip2 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 690 0 0 {name=l75 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1080 750 0 0 {name=l76 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 720 0 0 {name=Cip3 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1440 690 0 0 {name=l77 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1440 750 0 0 {name=l78 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 720 0 0 {name=Cip4 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1800 690 0 0 {name=l79 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 750 0 0 {name=l80 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1760 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=Cip5 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 0 930 0 0 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 990 0 0 {name=l82 sig_type=std_logic lab=OUTP}
T {Ci1 unit} -40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 960 0 0 {name=Cip6 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 360 930 0 0 {name=l83 sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 990 0 0 {name=l84 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=Cip7 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 930 0 0 {name=l85 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 990 0 0 {name=l86 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 960 0 0 {name=Cip8 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 930 0 0 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1080 990 0 0 {name=l88 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 960 0 0 {name=Cip9 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1440 930 0 0 {name=l89 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1440 990 0 0 {name=l90 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 960 0 0 {name=Cip10 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1800 930 0 0 {name=l91 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 990 0 0 {name=l92 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cip11 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 0 1170 0 0 {name=l93 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 1230 0 0 {name=l94 sig_type=std_logic lab=OUTP}
T {Ci1 unit} -40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1200 0 0 {name=Cip12 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 360 1170 0 0 {name=l95 sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 1230 0 0 {name=l96 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=Cip13 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 1170 0 0 {name=l97 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 1230 0 0 {name=l98 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1200 0 0 {name=Cip14 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 1170 0 0 {name=l99 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1080 1230 0 0 {name=l100 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=Cip15 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1440 1170 0 0 {name=l101 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1440 1230 0 0 {name=l102 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1400 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=Cip16 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1800 1170 0 0 {name=l103 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 1230 0 0 {name=l104 sig_type=std_logic lab=OUTP}
T {Ci1 unit} 1760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=Cin1 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 0 1410 0 0 {name=l105 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 1470 0 0 {name=l106 sig_type=std_logic lab=OUTN}
T {Ci1 unit} -40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1440 0 0 {name=Cin2 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 360 1410 0 0 {name=l107 sig_type=std_logic lab=sn}
C {lab_pin.sym} 360 1470 0 0 {name=l108 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1440 0 0 {name=Cin3 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 1410 0 0 {name=l109 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 1470 0 0 {name=l110 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1440 0 0 {name=Cin4 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 1410 0 0 {name=l111 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 1470 0 0 {name=l112 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1040 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1440 0 0 {name=Cin5 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1440 1410 0 0 {name=l113 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1440 1470 0 0 {name=l114 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1400 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1440 0 0 {name=Cin6 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1800 1410 0 0 {name=l115 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 1470 0 0 {name=l116 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1760 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=Cin7 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 0 1650 0 0 {name=l117 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 1710 0 0 {name=l118 sig_type=std_logic lab=OUTN}
T {Ci1 unit} -40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1680 0 0 {name=Cin8 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 360 1650 0 0 {name=l119 sig_type=std_logic lab=sn}
C {lab_pin.sym} 360 1710 0 0 {name=l120 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1680 0 0 {name=Cin9 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 1650 0 0 {name=l121 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 1710 0 0 {name=l122 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 680 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1680 0 0 {name=Cin10 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 1650 0 0 {name=l123 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 1710 0 0 {name=l124 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1040 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1680 0 0 {name=Cin11 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1440 1650 0 0 {name=l125 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1440 1710 0 0 {name=l126 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1400 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1680 0 0 {name=Cin12 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1800 1650 0 0 {name=l127 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1800 1710 0 0 {name=l128 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1760 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=Cin13 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 0 1890 0 0 {name=l129 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 1950 0 0 {name=l130 sig_type=std_logic lab=OUTN}
T {Ci1 unit} -40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1920 0 0 {name=Cin14 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 360 1890 0 0 {name=l131 sig_type=std_logic lab=sn}
C {lab_pin.sym} 360 1950 0 0 {name=l132 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1920 0 0 {name=Cin15 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 720 1890 0 0 {name=l133 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 1950 0 0 {name=l134 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 680 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1920 0 0 {name=Cin16 model=cap_cmim spiceprefix=X w=31.6u l=31.6u}
C {lab_pin.sym} 1080 1890 0 0 {name=l135 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 1950 0 0 {name=l136 sig_type=std_logic lab=OUTN}
T {Ci1 unit} 1040 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1920 0 0 {name=Mcutp model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1460 1890 0 0 {name=l137 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1420 1920 0 0 {name=l138 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1460 1950 0 0 {name=l139 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 1460 1920 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {switch at 0.3 V, in the loop, Ron under 5 kOhm} 1400 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=Mcutn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 1890 0 0 {name=l141 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 1920 0 0 {name=l142 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1820 1950 0 0 {name=l143 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 1820 1920 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {switch at 0.3 V} 1760 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=Mtiep model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 2130 0 0 {name=l145 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} -20 2160 0 0 {name=l146 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 20 2190 0 0 {name=l147 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 2160 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {shorts the OTA inputs to VCMI in calibration} -40 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2160 0 0 {name=Mtien model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 380 2130 0 0 {name=l149 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 340 2160 0 0 {name=l150 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 380 2190 0 0 {name=l151 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 380 2160 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {input tie} 320 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2160 0 0 {name=Mrstp model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 2130 0 0 {name=l153 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 2160 0 0 {name=l154 sig_type=std_logic lab=RSTS}
C {lab_pin.sym} 740 2190 0 0 {name=l155 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 740 2160 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {summing node clamp} 680 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2160 0 0 {name=Mrstn model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1100 2130 0 0 {name=l157 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 2160 0 0 {name=l158 sig_type=std_logic lab=RSTS}
C {lab_pin.sym} 1100 2190 0 0 {name=l159 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1100 2160 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {summing node clamp} 1040 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2160 0 0 {name=Mrq_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 2130 0 0 {name=l161 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1420 2160 0 0 {name=l162 sig_type=std_logic lab=RST1}
C {lab_pin.sym} 1460 2190 0 0 {name=l163 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1460 2160 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {output short, IC 8 at mid-rail} 1400 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2160 0 0 {name=Mrq_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 2190 0 0 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1780 2160 0 0 {name=l166 sig_type=std_logic lab=RST1B}
C {lab_pin.sym} 1820 2130 0 0 {name=l167 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1820 2160 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {output short} 1760 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Meq_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 2370 0 0 {name=l169 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 2400 0 0 {name=l170 sig_type=std_logic lab=EQD}
C {lab_pin.sym} 20 2430 0 0 {name=l171 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 2400 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {equaliser, IC 8 at mid-rail, small to keep OTA1's load light} -40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2400 0 0 {name=Meq_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 2430 0 0 {name=l173 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 2400 0 0 {name=l174 sig_type=std_logic lab=EQB}
C {lab_pin.sym} 380 2370 0 0 {name=l175 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 2400 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {equaliser} 320 2440 0 0 0.2 0.2 {}
C {capa.sym} 0 2840 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 2810 0 0 {name=l177 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 0 2870 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2840 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 120 2810 0 0 {name=l179 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 120 2870 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2840 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 240 2810 0 0 {name=l181 sig_type=std_logic lab=EQB}
C {lab_pin.sym} 240 2870 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2840 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 2810 0 0 {name=l183 sig_type=std_logic lab=EQD}
C {lab_pin.sym} 360 2870 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2840 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 2810 0 0 {name=l185 sig_type=std_logic lab=INN}
C {lab_pin.sym} 480 2870 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2840 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 600 2810 0 0 {name=l187 sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 2870 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2840 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 720 2810 0 0 {name=l189 sig_type=std_logic lab=OTAN}
C {lab_pin.sym} 720 2870 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2840 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 2810 0 0 {name=l191 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 840 2870 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2840 0 0 {name=Cw9 value=5f m=1}
C {lab_pin.sym} 960 2810 0 0 {name=l193 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 960 2870 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2840 0 0 {name=Cw10 value=5f m=1}
C {lab_pin.sym} 1080 2810 0 0 {name=l195 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 2870 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2840 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 1200 2810 0 0 {name=l197 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1200 2870 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2840 0 0 {name=Cw12 value=5f m=1}
C {lab_pin.sym} 1320 2810 0 0 {name=l199 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 1320 2870 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2960 0 0 {name=Cw13 value=5f m=1}
C {lab_pin.sym} 0 2930 0 0 {name=l201 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 0 2990 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2960 0 0 {name=Cw14 value=5f m=1}
C {lab_pin.sym} 120 2930 0 0 {name=l203 sig_type=std_logic lab=PH2E1}
C {lab_pin.sym} 120 2990 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2960 0 0 {name=Cw15 value=5f m=1}
C {lab_pin.sym} 240 2930 0 0 {name=l205 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 240 2990 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2960 0 0 {name=Cw16 value=5f m=1}
C {lab_pin.sym} 360 2930 0 0 {name=l207 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 360 2990 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2960 0 0 {name=Cw17 value=5f m=1}
C {lab_pin.sym} 480 2930 0 0 {name=l209 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 480 2990 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2960 0 0 {name=Cw18 value=5f m=1}
C {lab_pin.sym} 600 2930 0 0 {name=l211 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 600 2990 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2960 0 0 {name=Cw19 value=5f m=1}
C {lab_pin.sym} 720 2930 0 0 {name=l213 sig_type=std_logic lab=RST1}
C {lab_pin.sym} 720 2990 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2960 0 0 {name=Cw20 value=5f m=1}
C {lab_pin.sym} 840 2930 0 0 {name=l215 sig_type=std_logic lab=RST1B}
C {lab_pin.sym} 840 2990 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2960 0 0 {name=Cw21 value=5f m=1}
C {lab_pin.sym} 960 2930 0 0 {name=l217 sig_type=std_logic lab=RSTS}
C {lab_pin.sym} 960 2990 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2960 0 0 {name=Cw22 value=5f m=1}
C {lab_pin.sym} 1080 2930 0 0 {name=l219 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1080 2990 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2960 0 0 {name=Cw23 value=5f m=1}
C {lab_pin.sym} 1200 2930 0 0 {name=l221 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1200 2990 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2960 0 0 {name=Cw24 value=5f m=1}
C {lab_pin.sym} 1320 2930 0 0 {name=l223 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1320 2990 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3080 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 0 3050 0 0 {name=l225 sig_type=std_logic lab=ln}
C {lab_pin.sym} 0 3110 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 120 3080 0 0 {name=Cw26 value=2f m=1}
C {lab_pin.sym} 120 3050 0 0 {name=l227 sig_type=std_logic lab=lp}
C {lab_pin.sym} 120 3110 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 240 3080 0 0 {name=Cw27 value=2f m=1}
C {lab_pin.sym} 240 3050 0 0 {name=l229 sig_type=std_logic lab=rn}
C {lab_pin.sym} 240 3110 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 360 3080 0 0 {name=Cw28 value=2f m=1}
C {lab_pin.sym} 360 3050 0 0 {name=l231 sig_type=std_logic lab=rp}
C {lab_pin.sym} 360 3110 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 480 3080 0 0 {name=Cw29 value=2f m=1}
C {lab_pin.sym} 480 3050 0 0 {name=l233 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 3110 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 600 3080 0 0 {name=Cw30 value=2f m=1}
C {lab_pin.sym} 600 3050 0 0 {name=l235 sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 3110 0 0 {name=l236 sig_type=std_logic lab=VSS}
