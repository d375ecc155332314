v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1600 -300 200 -300 {}
T {comparator.sch  StrongARM comparator with NAND SR latch} -1600 -290 0 0 0.6 0.6 {}
L 4 -1600 -240 200 -240 {}
N -1600 -40 4700 -40 {}
C {iopin.sym} -1600 -40 0 1 {name=p1 lab=VDD}
N -1600 760 4700 760 {}
C {iopin.sym} -1600 760 0 1 {name=p2 lab=VSS}
C {lv_nmos.sym} -20 660 0 0 {name=TAIL model=sg13_lv_nmos spiceprefix=X w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 160 in triode, W/L 0.3 holds 8 uA a side"}
C {lv_nmos.sym} -300 460 0 0 {name=INP model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u info="IF 5 at VCMO, WL 2 um2 for a pair sigma of 3.9 mV"}
C {lv_nmos.sym} 300 460 0 1 {name=INN model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u info="IF 5 at VCMO, matched to XINP"}
C {lv_nmos.sym} -260 260 0 1 {name=LATNP model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 6, L 0.3u keeps its offset share under 3 mV"}
C {lv_nmos.sym} 260 260 0 0 {name=LATNN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 6, matched to XLATNP"}
C {lv_pmos.sym} -260 30 0 1 {name=LATPP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 10, on last, so its mismatch is divided most"}
C {lv_pmos.sym} 260 30 0 0 {name=LATPN model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 10, matched to XLATPP"}
C {lv_pmos.sym} -780 30 0 0 {name=RSTLP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 switch, precharges in under 2 ns"}
C {lv_pmos.sym} 780 30 0 1 {name=RSTLN model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 switch, as XRSTLP"}
C {lv_pmos.sym} -1260 30 0 0 {name=RSTDP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 switch, clears the pair drain"}
C {lv_pmos.sym} 1260 30 0 1 {name=RSTDN model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 switch, as XRSTDP"}
C {lv_pmos.sym} 1660 230 0 0 {name=SETINVP model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u info="IF 70 on, weak and long, low switching point"}
C {lv_nmos.sym} 1660 490 0 0 {name=SETINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 100 on, strong, low switching point"}
C {lv_pmos.sym} 2060 230 0 0 {name=SETBUFP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 on, drives one NAND input"}
C {lv_nmos.sym} 2060 490 0 0 {name=SETBUFN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 100 on, drives one NAND input"}
C {lv_pmos.sym} 2560 230 0 0 {name=RESETINVP model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u info="IF 70 on, mirror of XSETINVP"}
C {lv_nmos.sym} 2560 490 0 0 {name=RESETINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u info="IF 100 on, mirror of XSETINVN"}
C {lv_pmos.sym} 2960 230 0 0 {name=RESETBUFP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 on, mirror of XSETBUFP"}
C {lv_nmos.sym} 2960 490 0 0 {name=RESETBUFN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 100 on, mirror of XSETBUFN"}
C {lv_pmos.sym} 3230 230 0 0 {name=SETP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 on, raises Q and its loads within 1 ns"}
C {lv_pmos.sym} 3670 230 0 1 {name=HOLDP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 on, as XSETP"}
C {lv_nmos.sym} 3670 430 0 1 {name=HOLDN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 100 on, late input next to the output"}
C {lv_nmos.sym} 3670 600 0 1 {name=SETN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 100 on, twice the pMOS width"}
C {lv_pmos.sym} 4630 230 0 1 {name=RESETP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 on, mirror of XSETP"}
C {lv_pmos.sym} 4190 230 0 0 {name=HOLDBP model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u info="IF 70 on, mirror of XHOLDP"}
C {lv_nmos.sym} 4190 430 0 0 {name=HOLDBN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 100 on, mirror of XHOLDN"}
C {lv_nmos.sym} 4190 600 0 0 {name=RESETN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u info="IF 100 on, mirror of XSETN"}
N -280 30 -280 0 {}
N 280 30 280 0 {}
N -280 260 -290 260 {}
N -290 260 -290 220 {}
C {lab_pin.sym} -290 220 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 280 260 290 260 {}
N 290 260 290 220 {}
C {lab_pin.sym} 290 220 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -280 460 -270 460 {}
N -270 460 -270 420 {}
C {lab_pin.sym} -270 420 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 280 460 270 460 {}
N 270 460 270 420 {}
C {lab_pin.sym} 270 420 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 0 660 0 690 {}
N -280 0 -280 -40 {}
N 280 0 280 -40 {}
N -280 60 -280 140 {}
N -280 140 -280 230 {}
N 280 60 280 180 {}
N 280 180 280 230 {}
N -280 290 -280 360 {}
N -280 360 -280 430 {}
N 280 290 280 360 {}
N 280 360 280 430 {}
N -280 490 -280 560 {}
N -280 560 0 560 {}
N 0 560 280 560 {}
N 280 560 280 490 {}
N 0 560 0 600 {}
N 0 600 0 630 {}
N 0 690 0 760 {}
C {lab_pin.sym} -40 660 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 600 0 0 {name=l8 sig_type=std_logic lab=TAIL}
N -240 30 -180 30 {}
N -180 30 -180 260 {}
N -180 260 -240 260 {}
N 240 30 180 30 {}
N 180 30 180 260 {}
N 180 260 240 260 {}
N -280 140 180 140 {}
N 280 180 -180 180 {}
C {ipin.sym} -1600 460 0 0 {name=p9 lab=INP}
N -1600 460 -320 460 {}
C {ipin.sym} -1600 500 0 0 {name=p10 lab=INN}
C {lab_pin.sym} 320 460 0 1 {name=l11 sig_type=std_logic lab=INN}
C {ipin.sym} -1600 540 0 0 {name=p12 lab=CLK}
N -760 30 -760 0 {}
N -1240 30 -1240 0 {}
N 760 30 760 0 {}
N 1240 30 1240 0 {}
N -760 0 -760 -40 {}
C {lab_pin.sym} -800 30 0 0 {name=l13 sig_type=std_logic lab=CLK}
N -1240 0 -1240 -40 {}
C {lab_pin.sym} -1280 30 0 0 {name=l14 sig_type=std_logic lab=CLK}
N 760 0 760 -40 {}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=CLK}
N 1240 0 1240 -40 {}
C {lab_pin.sym} 1280 30 0 1 {name=l16 sig_type=std_logic lab=CLK}
N -760 60 -760 140 {}
N -760 140 -280 140 {}
N 760 60 760 180 {}
N 760 180 280 180 {}
N -1240 60 -1240 360 {}
N -1240 360 -280 360 {}
N 1240 60 1240 360 {}
N 1240 360 280 360 {}
C {lab_pin.sym} -760 140 0 0 {name=l17 sig_type=std_logic lab=LATCH_P}
C {lab_pin.sym} 760 180 0 1 {name=l18 sig_type=std_logic lab=LATCH_N}
C {lab_pin.sym} -1240 360 0 0 {name=l19 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1240 360 0 1 {name=l20 sig_type=std_logic lab=DN}
T {VDD in reset (CLK low), VSS or VDD after the decision} -750 155 0 0 0.2 0.2 {}
T {VDD in reset (CLK low), VSS or VDD after the decision} 750 195 0 1 0.2 0.2 {}
T {VDD in reset, falls with INP once CLK rises} -1230 375 0 0 0.2 0.2 {}
T {VDD in reset, falls with INN once CLK rises} 1230 375 0 1 0.2 0.2 {}
T {INP and INN near VCMO (0.60 V)} -670 480 0 1 0.2 0.2 {}
T {VSS while CLK is high} 10 590 0 0 0.2 0.2 {}
N 1680 230 1680 200 {}
N 1680 490 1680 520 {}
N 1680 200 1680 -40 {}
N 1680 520 1680 760 {}
N 1680 260 1680 360 {}
N 1680 360 1680 460 {}
N 1640 230 1600 230 {}
N 1600 230 1600 490 {}
N 1600 490 1640 490 {}
N 2080 230 2080 200 {}
N 2080 490 2080 520 {}
N 2080 200 2080 -40 {}
N 2080 520 2080 760 {}
N 2080 260 2080 360 {}
N 2080 360 2080 460 {}
N 2040 230 2000 230 {}
N 2000 230 2000 490 {}
N 2000 490 2040 490 {}
N 2580 230 2580 200 {}
N 2580 490 2580 520 {}
N 2580 200 2580 -40 {}
N 2580 520 2580 760 {}
N 2580 260 2580 360 {}
N 2580 360 2580 460 {}
N 2540 230 2500 230 {}
N 2500 230 2500 490 {}
N 2500 490 2540 490 {}
N 2980 230 2980 200 {}
N 2980 490 2980 520 {}
N 2980 200 2980 -40 {}
N 2980 520 2980 760 {}
N 2980 260 2980 360 {}
N 2980 360 2980 460 {}
N 2940 230 2900 230 {}
N 2900 230 2900 490 {}
N 2900 490 2940 490 {}
N 1520 360 1600 360 {}
C {lab_pin.sym} 1520 360 0 0 {name=l21 sig_type=std_logic lab=LATCH_P}
N 1680 360 1840 360 {}
N 1840 360 2000 360 {}
C {lab_wire.sym} 1840 360 0 0 {name=l900 sig_type=std_logic lab=SET}
N 2080 360 2180 360 {}
C {lab_pin.sym} 2180 360 0 1 {name=l22 sig_type=std_logic lab=SET_B}
N 2420 360 2500 360 {}
C {lab_pin.sym} 2420 360 0 0 {name=l23 sig_type=std_logic lab=LATCH_N}
N 2580 360 2740 360 {}
N 2740 360 2900 360 {}
C {lab_wire.sym} 2740 360 0 0 {name=l901 sig_type=std_logic lab=RESET}
N 2980 360 3080 360 {}
C {lab_pin.sym} 3080 360 0 1 {name=l24 sig_type=std_logic lab=RESET_B}
T {VSS in reset, VDD once LATCH_P falls} 1690 385 0 0 0.2 0.2 {}
T {VDD in reset} 2090 385 0 0 0.2 0.2 {}
T {VSS in reset, VDD once LATCH_N falls} 2590 385 0 0 0.2 0.2 {}
T {VDD in reset} 2990 385 0 0 0.2 0.2 {}
T {Two inverters sit between each latch output and the SR latch. A NAND input on the latch} 1520 820 0 0 0.2 0.2 {}
T {itself loads it differently in each stored state (0.3 mV of hysteresis), while these} 1520 840 0 0 0.2 0.2 {}
T {inverters start every cycle from reset. The first switches at 0.51 V at ss_cold, below} 1520 860 0 0 0.2 0.2 {}
T {the 0.60 V to which the losing side dips there.} 1520 880 0 0 0.2 0.2 {}
N 3250 230 3250 200 {}
N 3650 230 3650 200 {}
N 3650 430 3640 430 {}
N 3640 430 3640 390 {}
C {lab_pin.sym} 3640 390 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 3650 600 3650 630 {}
N 4610 230 4610 200 {}
N 4210 230 4210 200 {}
N 4210 430 4220 430 {}
N 4220 430 4220 390 {}
C {lab_pin.sym} 4220 390 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 4210 600 4210 630 {}
N 3250 200 3250 -40 {}
N 3650 200 3650 -40 {}
N 4610 200 4610 -40 {}
N 4210 200 4210 -40 {}
N 3250 260 3250 330 {}
N 3250 330 3650 330 {}
N 3650 260 3650 330 {}
N 3650 330 3650 400 {}
N 4610 260 4610 370 {}
N 4610 370 4210 370 {}
N 4210 260 4210 370 {}
N 4210 370 4210 400 {}
N 3650 460 3650 510 {}
N 3650 510 3650 570 {}
N 4210 460 4210 510 {}
N 4210 510 4210 570 {}
C {lab_pin.sym} 3650 510 0 0 {name=l27 sig_type=std_logic lab=QX}
C {lab_pin.sym} 4210 510 0 1 {name=l28 sig_type=std_logic lab=QBX}
N 3650 630 3650 760 {}
N 4210 630 4210 760 {}
C {lab_pin.sym} 3210 230 0 0 {name=l29 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 3690 600 0 1 {name=l30 sig_type=std_logic lab=SET_B}
C {lab_pin.sym} 4650 230 0 1 {name=l31 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 4170 600 0 0 {name=l32 sig_type=std_logic lab=RESET_B}
N 3690 230 3750 230 {}
N 3750 230 3750 430 {}
N 3750 430 3690 430 {}
N 4170 230 4110 230 {}
N 4110 230 4110 430 {}
N 4110 430 4170 430 {}
N 3650 330 4110 330 {}
N 4210 370 3750 370 {}
C {lab_pin.sym} 3250 330 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 4610 370 0 1 {name=l34 sig_type=std_logic lab=QB}
T {held while CLK is low} 3260 345 0 0 0.2 0.2 {}
T {held while CLK is low} 4600 385 0 1 0.2 0.2 {}
C {opin.sym} 4900 330 0 0 {name=p35 lab=Q}
C {opin.sym} 4900 370 0 0 {name=p36 lab=QB}
