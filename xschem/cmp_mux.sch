v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/cmp_mux.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=X1P}
C {ipin.sym} -300 20 0 0 {name=p2 lab=X1N}
C {ipin.sym} -300 40 0 0 {name=p3 lab=X2P}
C {ipin.sym} -300 60 0 0 {name=p4 lab=X2N}
C {ipin.sym} -300 80 0 0 {name=p5 lab=CALD}
C {ipin.sym} -300 100 0 0 {name=p6 lab=CALB}
C {opin.sym} -300 120 0 0 {name=p7 lab=OUTP}
C {opin.sym} -300 140 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -300 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1p_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {switch, IC 8 at mid-rail, into the comparator's gates only} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M1p_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {switch} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1n_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {switch} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M1n_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1100 30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {switch} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M2p_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1460 30 0 0 {name=l19 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {switch} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M2p_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {switch} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2n_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m="1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {switch} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=M2n_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m="1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 380 270 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 240 0 0 {name=l30 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 380 210 0 0 {name=l31 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 380 240 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {switch} 320 280 0 0 0.2 0.2 {}
C {capa.sym} 0 680 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 650 0 0 {name=l33 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 0 710 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {capa.sym} 120 680 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 120 650 0 0 {name=l35 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 120 710 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {capa.sym} 240 680 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 240 650 0 0 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 710 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {capa.sym} 360 680 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 650 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 360 710 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {capa.sym} 480 680 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 650 0 0 {name=l41 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 480 710 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 600 680 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 600 650 0 0 {name=l43 sig_type=std_logic lab=X1P}
C {lab_pin.sym} 600 710 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {capa.sym} 720 680 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 720 650 0 0 {name=l45 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 720 710 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 840 680 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 650 0 0 {name=l47 sig_type=std_logic lab=X2P}
C {lab_pin.sym} 840 710 0 0 {name=l48 sig_type=std_logic lab=VSS}
