v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 100 -320 2600 -320 {}
T {sc_int1.sch  first integrator switches and capacitors} 100 -300 0 0 0.6 0.6 {}
T {The two Ci1 banks, between the hidden marker texts caps begin and caps end, are typed out by sc_int1_caps.py.} 1400 -280 0 0 0.25 0.25 {}
L 4 100 -240 2600 -240 {}
T {Levels at tt (VDD 1.2 V) in each phase, with VREFP 0.9 V, VREFN 0.3 V, VCMI 0.3 V and VCMO 0.6 V. Every switch's IF is for its
on state, from its conductance at its level and the kit's specific current.} 100 -210 0 0 0.25 0.25 {}
T {Cs1 is 2 and Ci1 16 units of 1.5 pF, so the input and reference gain is 0.125 by ratio of equal units.
Every bottom plate (c1) is on the driven side, away from the summing node.} 1560 -120 0 0 0.25 0.25 {}
C {ipin.sym} 300 320 0 0 {name=p1 lab=INP}
C {ipin.sym} 300 1320 0 0 {name=p2 lab=INN}
C {ipin.sym} 150 0 0 0 {name=p3 lab=VREFP}
C {ipin.sym} 150 40 0 0 {name=p4 lab=VREFN}
C {ipin.sym} 150 80 0 0 {name=p5 lab=VCMI}
C {iopin.sym} 5500 1480 0 0 {name=p6 lab=OTAP}
C {iopin.sym} 5500 480 0 0 {name=p7 lab=OTAN}
C {iopin.sym} 5500 680 0 0 {name=p8 lab=OUTP}
C {iopin.sym} 5500 1680 0 0 {name=p9 lab=OUTN}
C {ipin.sym} 150 160 0 0 {name=p10 lab=PH1S}
C {ipin.sym} 150 200 0 0 {name=p11 lab=PH1SB}
C {ipin.sym} 150 240 0 0 {name=p12 lab=PH1E}
C {ipin.sym} 150 280 0 0 {name=p13 lab=PH2E1}
C {ipin.sym} 150 360 0 0 {name=p14 lab=REFP}
C {ipin.sym} 150 400 0 0 {name=p15 lab=REFPB}
C {ipin.sym} 150 440 0 0 {name=p16 lab=REFN}
C {ipin.sym} 150 480 0 0 {name=p17 lab=REFNB}
C {ipin.sym} 150 560 0 0 {name=p18 lab=CALD}
C {ipin.sym} 150 600 0 0 {name=p19 lab=CALB}
C {ipin.sym} 150 640 0 0 {name=p20 lab=EQD}
C {ipin.sym} 150 680 0 0 {name=p21 lab=EQB}
C {ipin.sym} 150 760 0 0 {name=p22 lab=RSTS}
C {ipin.sym} 150 800 0 0 {name=p23 lab=RST1}
C {ipin.sym} 150 840 0 0 {name=p24 lab=RST1B}
C {iopin.sym} 150 920 0 1 {name=p25 lab=VDD}
C {iopin.sym} 150 960 0 1 {name=p26 lab=VSS}
N 4020 680 4420 680 {}
N 4420 680 5020 680 {}
N 5020 680 5500 680 {}
N 4020 1600 4020 1680 {}
N 4020 1680 5500 1680 {}
N 4420 820 4420 680 {}
C {lab_pin.sym} 4380 850 0 0 {name=l41 sig_type=std_logic lab=RST1}
N 4420 880 4370 880 {}
C {lab_pin.sym} 4370 880 0 0 {name=l42 sig_type=std_logic lab=OUTN}
N 4420 850 4430 850 {}
N 4430 850 4430 800 {}
C {lab_pin.sym} 4430 800 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 4720 820 4720 760 {}
C {lab_pin.sym} 4720 760 0 1 {name=l44 sig_type=std_logic lab=OUTN}
N 4720 880 4670 880 {}
C {lab_pin.sym} 4670 880 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4680 850 0 0 {name=l46 sig_type=std_logic lab=RST1B}
N 4720 850 4730 850 {}
N 4730 850 4730 800 {}
C {lab_pin.sym} 4730 800 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 5020 820 5020 680 {}
C {lab_pin.sym} 4980 850 0 0 {name=l48 sig_type=std_logic lab=EQD}
N 5020 880 4970 880 {}
C {lab_pin.sym} 4970 880 0 0 {name=l49 sig_type=std_logic lab=OUTN}
N 5020 850 5030 850 {}
N 5030 850 5030 800 {}
C {lab_pin.sym} 5030 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 5320 820 5320 760 {}
C {lab_pin.sym} 5320 760 0 1 {name=l51 sig_type=std_logic lab=OUTN}
N 5320 880 5270 880 {}
C {lab_pin.sym} 5270 880 0 0 {name=l52 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 5280 850 0 0 {name=l53 sig_type=std_logic lab=EQB}
N 5320 850 5330 850 {}
N 5330 850 5330 800 {}
C {lab_pin.sym} 5330 800 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l1 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 880 200 0 0 {name=l2 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 1180 200 0 0 {name=l3 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 580 440 0 0 {name=l4 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 880 440 0 0 {name=l5 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1180 440 0 0 {name=l6 sig_type=std_logic lab=REFN}
N 620 170 620 110 {}
N 920 170 920 110 {}
N 1220 170 1220 110 {}
N 620 110 480 110 {}
C {lab_pin.sym} 920 110 0 1 {name=l7 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1220 110 0 1 {name=l8 sig_type=std_logic lab=VREFN}
N 620 200 630 200 {}
N 630 200 630 150 {}
C {lab_pin.sym} 630 150 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 920 200 930 200 {}
N 930 200 930 150 {}
C {lab_pin.sym} 930 150 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 1220 200 1230 200 {}
N 1230 200 1230 150 {}
C {lab_pin.sym} 1230 150 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 620 230 570 230 {}
N 570 230 570 320 {}
N 920 230 870 230 {}
N 870 230 870 320 {}
N 1220 230 1170 230 {}
N 1170 230 1170 320 {}
N 620 410 620 320 {}
N 920 410 920 320 {}
N 1220 410 1220 320 {}
N 620 440 630 440 {}
N 630 440 630 390 {}
C {lab_pin.sym} 630 390 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 920 440 930 440 {}
N 930 440 930 390 {}
C {lab_pin.sym} 930 390 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 1220 440 1230 440 {}
N 1230 440 1230 390 {}
C {lab_pin.sym} 1230 390 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 620 470 570 470 {}
N 570 470 570 520 {}
N 570 520 480 520 {}
N 920 470 870 470 {}
N 870 470 870 520 {}
C {lab_pin.sym} 870 520 0 0 {name=l15 sig_type=std_logic lab=VREFP}
N 1220 470 1170 470 {}
N 1170 470 1170 520 {}
C {lab_pin.sym} 1170 520 0 0 {name=l16 sig_type=std_logic lab=VREFN}
N 480 110 480 320 {}
N 480 320 480 520 {}
N 300 320 480 320 {}
N 570 320 620 320 {}
N 620 320 870 320 {}
N 870 320 920 320 {}
N 920 320 1170 320 {}
N 1170 320 1220 320 {}
N 1220 320 1600 320 {}
N 1600 320 1800 320 {}
C {lab_wire.sym} 1400 320 0 1 {name=l17 sig_type=std_logic lab=lp}
N 1600 230 1600 150 {}
N 1800 230 1800 150 {}
N 1600 290 1600 320 {}
N 1800 290 1800 320 {}
N 1600 150 1800 150 {}
N 1800 150 2080 150 {}
N 2080 150 2380 150 {}
C {lab_wire.sym} 1950 150 0 1 {name=l18 sig_type=std_logic lab=rp}
T {Cs1, 2 units of 1.5 pF} 1560 340 0 0 0.2 0.2 {}
N 2080 200 2080 150 {}
C {lab_pin.sym} 2040 230 0 0 {name=l19 sig_type=std_logic lab=PH1E}
N 2080 260 2030 260 {}
C {lab_pin.sym} 2030 260 0 0 {name=l20 sig_type=std_logic lab=VCMI}
N 2080 230 2090 230 {}
N 2090 230 2090 180 {}
C {lab_pin.sym} 2090 180 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 2380 200 2380 150 {}
C {lab_pin.sym} 2340 230 0 0 {name=l22 sig_type=std_logic lab=PH2E1}
N 2380 260 2330 260 {}
N 2330 260 2330 320 {}
N 2330 320 2420 320 {}
C {lab_wire.sym} 2400 320 0 1 {name=l23 sig_type=std_logic lab=sp}
N 2380 230 2390 230 {}
N 2390 230 2390 180 {}
C {lab_pin.sym} 2390 180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Ci1, 16 units of 1.5 pF. sp sits at VCMI 0.3 V, clamped in reset and held by OTA1 in conversion,
and floats through the trim's decisions, so that Ci1 keeps its charge.} 2460 620 0 0 0.2 0.2 {}
N 3900 320 4320 320 {}
N 4320 320 4620 320 {}
N 4320 370 4320 320 {}
C {lab_pin.sym} 4280 400 0 0 {name=l25 sig_type=std_logic lab=RSTS}
N 4320 430 4270 430 {}
C {lab_pin.sym} 4270 430 0 0 {name=l26 sig_type=std_logic lab=VCMI}
N 4320 400 4330 400 {}
N 4330 400 4330 350 {}
C {lab_pin.sym} 4330 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 4620 370 4620 320 {}
C {lab_pin.sym} 4580 400 0 0 {name=l28 sig_type=std_logic lab=CALB}
N 4620 430 4570 430 {}
N 4570 430 4570 480 {}
N 4570 480 4850 480 {}
N 4850 480 5500 480 {}
N 4620 400 4630 400 {}
N 4630 400 4630 350 {}
C {lab_pin.sym} 4630 350 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 4850 530 4850 480 {}
C {lab_pin.sym} 4810 560 0 0 {name=l30 sig_type=std_logic lab=CALD}
N 4850 590 4800 590 {}
C {lab_pin.sym} 4800 590 0 0 {name=l31 sig_type=std_logic lab=VCMI}
N 4850 560 4860 560 {}
N 4860 560 4860 510 {}
C {lab_pin.sym} 4860 510 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 4020 600 4020 680 {}
C {lab_pin.sym} 580 1200 0 0 {name=l101 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 880 1200 0 0 {name=l102 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 580 1440 0 0 {name=l104 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 880 1440 0 0 {name=l105 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1180 1440 0 0 {name=l106 sig_type=std_logic lab=REFN}
N 620 1170 620 1110 {}
N 920 1170 920 1110 {}
N 1220 1170 1220 1110 {}
N 620 1110 480 1110 {}
C {lab_pin.sym} 920 1110 0 1 {name=l107 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1220 1110 0 1 {name=l108 sig_type=std_logic lab=VREFP}
N 620 1200 630 1200 {}
N 630 1200 630 1150 {}
C {lab_pin.sym} 630 1150 0 1 {name=l109 sig_type=std_logic lab=VDD}
N 920 1200 930 1200 {}
N 930 1200 930 1150 {}
C {lab_pin.sym} 930 1150 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 1220 1200 1230 1200 {}
N 1230 1200 1230 1150 {}
C {lab_pin.sym} 1230 1150 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 620 1230 570 1230 {}
N 570 1230 570 1320 {}
N 920 1230 870 1230 {}
N 870 1230 870 1320 {}
N 1220 1230 1170 1230 {}
N 1170 1230 1170 1320 {}
N 620 1410 620 1320 {}
N 920 1410 920 1320 {}
N 1220 1410 1220 1320 {}
N 620 1440 630 1440 {}
N 630 1440 630 1390 {}
C {lab_pin.sym} 630 1390 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 920 1440 930 1440 {}
N 930 1440 930 1390 {}
C {lab_pin.sym} 930 1390 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 1220 1440 1230 1440 {}
N 1230 1440 1230 1390 {}
C {lab_pin.sym} 1230 1390 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 620 1470 570 1470 {}
N 570 1470 570 1520 {}
N 570 1520 480 1520 {}
N 920 1470 870 1470 {}
N 870 1470 870 1520 {}
C {lab_pin.sym} 870 1520 0 0 {name=l115 sig_type=std_logic lab=VREFN}
N 1220 1470 1170 1470 {}
N 1170 1470 1170 1520 {}
C {lab_pin.sym} 1170 1520 0 0 {name=l116 sig_type=std_logic lab=VREFP}
N 480 1110 480 1320 {}
N 480 1320 480 1520 {}
N 300 1320 480 1320 {}
N 570 1320 620 1320 {}
N 620 1320 870 1320 {}
N 870 1320 920 1320 {}
N 920 1320 1170 1320 {}
N 1170 1320 1220 1320 {}
N 1220 1320 1600 1320 {}
N 1600 1320 1800 1320 {}
C {lab_wire.sym} 1400 1320 0 1 {name=l117 sig_type=std_logic lab=ln}
N 1600 1230 1600 1150 {}
N 1800 1230 1800 1150 {}
N 1600 1290 1600 1320 {}
N 1800 1290 1800 1320 {}
N 1600 1150 1800 1150 {}
N 1800 1150 2080 1150 {}
N 2080 1150 2380 1150 {}
C {lab_wire.sym} 1950 1150 0 1 {name=l118 sig_type=std_logic lab=rn}
T {Cs1, 2 units of 1.5 pF} 1560 1340 0 0 0.2 0.2 {}
N 2080 1200 2080 1150 {}
C {lab_pin.sym} 2040 1230 0 0 {name=l119 sig_type=std_logic lab=PH1E}
N 2080 1260 2030 1260 {}
C {lab_pin.sym} 2030 1260 0 0 {name=l120 sig_type=std_logic lab=VCMI}
N 2080 1230 2090 1230 {}
N 2090 1230 2090 1180 {}
C {lab_pin.sym} 2090 1180 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 2380 1200 2380 1150 {}
C {lab_pin.sym} 2340 1230 0 0 {name=l122 sig_type=std_logic lab=PH2E1}
N 2380 1260 2330 1260 {}
N 2330 1260 2330 1320 {}
N 2330 1320 2420 1320 {}
C {lab_wire.sym} 2400 1320 0 1 {name=l123 sig_type=std_logic lab=sn}
N 2380 1230 2390 1230 {}
N 2390 1230 2390 1180 {}
C {lab_pin.sym} 2390 1180 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {Ci1, 16 units of 1.5 pF. sn sits at VCMI 0.3 V, clamped in reset and held by OTA1 in conversion,
and floats through the trim's decisions, so that Ci1 keeps its charge.} 2460 1620 0 0 0.2 0.2 {}
N 3900 1320 4320 1320 {}
N 4320 1320 4620 1320 {}
N 4320 1370 4320 1320 {}
C {lab_pin.sym} 4280 1400 0 0 {name=l125 sig_type=std_logic lab=RSTS}
N 4320 1430 4270 1430 {}
C {lab_pin.sym} 4270 1430 0 0 {name=l126 sig_type=std_logic lab=VCMI}
N 4320 1400 4330 1400 {}
N 4330 1400 4330 1350 {}
C {lab_pin.sym} 4330 1350 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 4620 1370 4620 1320 {}
C {lab_pin.sym} 4580 1400 0 0 {name=l128 sig_type=std_logic lab=CALB}
N 4620 1430 4570 1430 {}
N 4570 1430 4570 1480 {}
N 4570 1480 4850 1480 {}
N 4850 1480 5500 1480 {}
N 4620 1400 4630 1400 {}
N 4630 1400 4630 1350 {}
C {lab_pin.sym} 4630 1350 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 4850 1530 4850 1480 {}
C {lab_pin.sym} 4810 1560 0 0 {name=l130 sig_type=std_logic lab=CALD}
N 4850 1590 4800 1590 {}
C {lab_pin.sym} 4800 1590 0 0 {name=l131 sig_type=std_logic lab=VCMI}
N 4850 1560 4860 1560 {}
N 4860 1560 4860 1510 {}
C {lab_pin.sym} 4860 1510 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lv_nmos.sym} 600 440 0 0 {name=Minp_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 0.63 on at 0.6 V, input TG 1.2 kOhm, sized for ss -40 C"}
C {lv_pmos.sym} 600 200 0 0 {name=Minp_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u info="IF 1.7 on at 0.6 V, twice the n width for equal Ron"}
C {lv_nmos.sym} 900 440 0 0 {name=Mrpp_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 2e-4 on at VREFP, the pMOS passes 0.9 V"}
C {lv_pmos.sym} 900 200 0 0 {name=Mrpp_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u info="IF 30 on at VREFP, Ron 0.43 kOhm into Cs1"}
C {lv_nmos.sym} 1200 440 0 0 {name=Mrpn_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 13 on at VREFN, Ron 0.32 kOhm into Cs1"}
C {lv_pmos.sym} 1200 200 0 0 {name=Mrpn_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u info="IF 5e-4 on at VREFN, the nMOS passes 0.3 V"}
C {lv_nmos.sym} 600 1440 0 0 {name=Minn_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 0.63 on at 0.6 V, input TG 1.2 kOhm, sized for ss -40 C"}
C {lv_pmos.sym} 600 1200 0 0 {name=Minn_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u info="IF 1.7 on at 0.6 V, twice the n width for equal Ron"}
C {lv_nmos.sym} 900 1440 0 0 {name=Mrnp_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 13 on at VREFN, Ron 0.32 kOhm into Cs1"}
C {lv_pmos.sym} 900 1200 0 0 {name=Mrnp_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u info="IF 5e-4 on at VREFN, the nMOS passes 0.3 V"}
C {lv_nmos.sym} 1200 1440 0 0 {name=Mrnn_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u info="IF 2e-4 on at VREFP, the pMOS passes 0.9 V"}
C {lv_pmos.sym} 1200 1200 0 0 {name=Mrnn_p model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u info="IF 30 on at VREFP, Ron 0.43 kOhm into Cs1"}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=Csp1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=Csp2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 1260 0 0 {name=Csn1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 1260 0 0 {name=Csn2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lv_nmos.sym} 2060 230 0 0 {name=Mcmp model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 13 on at VCMI, 0.65 kOhm, settles Cs1 in 5.5 ns"}
C {lv_nmos.sym} 2060 1230 0 0 {name=Mcmn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 13 on at VCMI, 0.65 kOhm, settles Cs1 in 5.5 ns"}
C {lv_nmos.sym} 2360 230 0 0 {name=Msump model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 13 on at VCMI, 0.65 kOhm in series with Cs1 in ph2"}
C {lv_nmos.sym} 2360 1230 0 0 {name=Msumn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 13 on at VCMI, 0.65 kOhm in series with Cs1 in ph2"}
T {input and reference switches} 450 0 0 0 0.35 0.35 {}
L 4 450 50 1400 50 {}
T {sampling capacitors and bottom-plate switches} 1560 0 0 0 0.35 0.35 {}
L 4 1560 50 2560 50 {}
T {integrating capacitors} 2500 200 0 0 0.35 0.35 {}
L 4 2500 250 4000 250 {}
T {summing node to OTA1} 4250 200 0 0 0.35 0.35 {}
L 4 4250 250 5100 250 {}
T {output short and equaliser} 3400 790 0 0 0.35 0.35 {}
L 4 3400 840 4200 840 {}
T {INP in ph1, VREFP 0.9 V or VREFN 0.3 V in ph2} 1240 340 0 0 0.2 0.2 {}
T {VCMI 0.3 V in ph1, sp in ph2} 1640 105 0 0 0.2 0.2 {}
T {sp in conversion, VCMI in calibration} 5000 445 0 0 0.2 0.2 {}
T {VCMO 0.6 V, +-0.12 V at 0.7 FS, shorted to OUTN in reset} 4620 645 0 0 0.2 0.2 {}
T {INN in ph1, VREFN 0.3 V or VREFP 0.9 V in ph2} 1240 1340 0 0 0.2 0.2 {}
T {VCMI 0.3 V in ph1, sn in ph2} 1640 1105 0 0 0.2 0.2 {}
T {sn in conversion, VCMI in calibration} 5000 1445 0 0 0.2 0.2 {}
T {VCMO 0.6 V, +-0.12 V at 0.7 FS, shorted to OUTP in reset} 4620 1645 0 0 0.2 0.2 {}
T {No switch is placed across Ci1. In reset the summing nodes are clamped to VCMI and the outputs shorted, so that
OTA1's own common-mode feedback sets them to VCMO and Ci1 starts with the charge that it holds in operation.
A clamp of the outputs to VCMO would drag the high-impedance VCMO line with OTA1's current.} 3400 880 0 0 0.2 0.2 {}
T {caps begin} 2500 300 0 0 0.2 0.2 {hide=true}
C {sg13g2_pr/cap_cmim.sym} 2500 380 0 0 {name=Cip1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2500 350 2500 320 {}
N 2500 410 2500 440 {}
C {sg13g2_pr/cap_cmim.sym} 2700 380 0 0 {name=Cip2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2700 350 2700 320 {}
N 2700 410 2700 440 {}
C {sg13g2_pr/cap_cmim.sym} 2900 380 0 0 {name=Cip3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2900 350 2900 320 {}
N 2900 410 2900 440 {}
C {sg13g2_pr/cap_cmim.sym} 3100 380 0 0 {name=Cip4 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3100 350 3100 320 {}
N 3100 410 3100 440 {}
C {sg13g2_pr/cap_cmim.sym} 3300 380 0 0 {name=Cip5 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3300 350 3300 320 {}
N 3300 410 3300 440 {}
C {sg13g2_pr/cap_cmim.sym} 3500 380 0 0 {name=Cip6 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3500 350 3500 320 {}
N 3500 410 3500 440 {}
C {sg13g2_pr/cap_cmim.sym} 3700 380 0 0 {name=Cip7 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3700 350 3700 320 {}
N 3700 410 3700 440 {}
C {sg13g2_pr/cap_cmim.sym} 3900 380 0 0 {name=Cip8 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3900 350 3900 320 {}
N 3900 410 3900 440 {}
N 2420 320 2500 320 {}
N 2500 320 2700 320 {}
N 2700 320 2900 320 {}
N 2900 320 3100 320 {}
N 3100 320 3300 320 {}
N 3300 320 3500 320 {}
N 3500 320 3700 320 {}
N 3700 320 3900 320 {}
N 2500 440 2700 440 {}
N 2700 440 2900 440 {}
N 2900 440 3100 440 {}
N 3100 440 3300 440 {}
N 3300 440 3500 440 {}
N 3500 440 3700 440 {}
N 3700 440 3900 440 {}
N 3900 440 4020 440 {}
C {sg13g2_pr/cap_cmim.sym} 2500 540 0 0 {name=Cip9 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2500 510 2500 480 {}
N 2500 570 2500 600 {}
C {sg13g2_pr/cap_cmim.sym} 2700 540 0 0 {name=Cip10 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2700 510 2700 480 {}
N 2700 570 2700 600 {}
C {sg13g2_pr/cap_cmim.sym} 2900 540 0 0 {name=Cip11 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2900 510 2900 480 {}
N 2900 570 2900 600 {}
C {sg13g2_pr/cap_cmim.sym} 3100 540 0 0 {name=Cip12 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3100 510 3100 480 {}
N 3100 570 3100 600 {}
C {sg13g2_pr/cap_cmim.sym} 3300 540 0 0 {name=Cip13 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3300 510 3300 480 {}
N 3300 570 3300 600 {}
C {sg13g2_pr/cap_cmim.sym} 3500 540 0 0 {name=Cip14 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3500 510 3500 480 {}
N 3500 570 3500 600 {}
C {sg13g2_pr/cap_cmim.sym} 3700 540 0 0 {name=Cip15 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3700 510 3700 480 {}
N 3700 570 3700 600 {}
C {sg13g2_pr/cap_cmim.sym} 3900 540 0 0 {name=Cip16 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3900 510 3900 480 {}
N 3900 570 3900 600 {}
N 2420 480 2500 480 {}
N 2500 480 2700 480 {}
N 2700 480 2900 480 {}
N 2900 480 3100 480 {}
N 3100 480 3300 480 {}
N 3300 480 3500 480 {}
N 3500 480 3700 480 {}
N 3700 480 3900 480 {}
N 2500 600 2700 600 {}
N 2700 600 2900 600 {}
N 2900 600 3100 600 {}
N 3100 600 3300 600 {}
N 3300 600 3500 600 {}
N 3500 600 3700 600 {}
N 3700 600 3900 600 {}
N 3900 600 4020 600 {}
N 2420 320 2420 480 {}
N 4020 440 4020 600 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1380 0 0 {name=Cin1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2500 1350 2500 1320 {}
N 2500 1410 2500 1440 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1380 0 0 {name=Cin2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2700 1350 2700 1320 {}
N 2700 1410 2700 1440 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1380 0 0 {name=Cin3 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2900 1350 2900 1320 {}
N 2900 1410 2900 1440 {}
C {sg13g2_pr/cap_cmim.sym} 3100 1380 0 0 {name=Cin4 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3100 1350 3100 1320 {}
N 3100 1410 3100 1440 {}
C {sg13g2_pr/cap_cmim.sym} 3300 1380 0 0 {name=Cin5 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3300 1350 3300 1320 {}
N 3300 1410 3300 1440 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1380 0 0 {name=Cin6 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3500 1350 3500 1320 {}
N 3500 1410 3500 1440 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1380 0 0 {name=Cin7 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3700 1350 3700 1320 {}
N 3700 1410 3700 1440 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1380 0 0 {name=Cin8 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3900 1350 3900 1320 {}
N 3900 1410 3900 1440 {}
N 2420 1320 2500 1320 {}
N 2500 1320 2700 1320 {}
N 2700 1320 2900 1320 {}
N 2900 1320 3100 1320 {}
N 3100 1320 3300 1320 {}
N 3300 1320 3500 1320 {}
N 3500 1320 3700 1320 {}
N 3700 1320 3900 1320 {}
N 2500 1440 2700 1440 {}
N 2700 1440 2900 1440 {}
N 2900 1440 3100 1440 {}
N 3100 1440 3300 1440 {}
N 3300 1440 3500 1440 {}
N 3500 1440 3700 1440 {}
N 3700 1440 3900 1440 {}
N 3900 1440 4020 1440 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1540 0 0 {name=Cin9 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2500 1510 2500 1480 {}
N 2500 1570 2500 1600 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1540 0 0 {name=Cin10 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2700 1510 2700 1480 {}
N 2700 1570 2700 1600 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1540 0 0 {name=Cin11 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2900 1510 2900 1480 {}
N 2900 1570 2900 1600 {}
C {sg13g2_pr/cap_cmim.sym} 3100 1540 0 0 {name=Cin12 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3100 1510 3100 1480 {}
N 3100 1570 3100 1600 {}
C {sg13g2_pr/cap_cmim.sym} 3300 1540 0 0 {name=Cin13 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3300 1510 3300 1480 {}
N 3300 1570 3300 1600 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1540 0 0 {name=Cin14 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3500 1510 3500 1480 {}
N 3500 1570 3500 1600 {}
C {sg13g2_pr/cap_cmim.sym} 3700 1540 0 0 {name=Cin15 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3700 1510 3700 1480 {}
N 3700 1570 3700 1600 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1540 0 0 {name=Cin16 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 3900 1510 3900 1480 {}
N 3900 1570 3900 1600 {}
N 2420 1480 2500 1480 {}
N 2500 1480 2700 1480 {}
N 2700 1480 2900 1480 {}
N 2900 1480 3100 1480 {}
N 3100 1480 3300 1480 {}
N 3300 1480 3500 1480 {}
N 3500 1480 3700 1480 {}
N 3700 1480 3900 1480 {}
N 2500 1600 2700 1600 {}
N 2700 1600 2900 1600 {}
N 2900 1600 3100 1600 {}
N 3100 1600 3300 1600 {}
N 3300 1600 3500 1600 {}
N 3500 1600 3700 1600 {}
N 3700 1600 3900 1600 {}
N 3900 1600 4020 1600 {}
N 2420 1320 2420 1480 {}
N 4020 1440 4020 1600 {}
T {caps end} 2500 310 0 0 0.2 0.2 {hide=true}
C {lv_nmos.sym} 4600 400 0 0 {name=Mcutp model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 13 on at VCMI, 0.65 kOhm in the loop, under 5 kOhm"}
C {lv_nmos.sym} 4600 1400 0 0 {name=Mcutn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 13 on at VCMI, 0.65 kOhm in the loop, under 5 kOhm"}
C {lv_nmos.sym} 4830 560 0 0 {name=Mtiep model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 11 on at VCMI, ties OTA1's input in calibration"}
C {lv_nmos.sym} 4830 1560 0 0 {name=Mtien model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 11 on at VCMI, ties OTA1's input in calibration"}
C {lv_nmos.sym} 4300 400 0 0 {name=Mrstp model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 11 on at VCMI, 1.4 kOhm clamps the summing node"}
C {lv_nmos.sym} 4300 1400 0 0 {name=Mrstn model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 11 on at VCMI, 1.4 kOhm clamps the summing node"}
C {lv_nmos.sym} 4400 850 0 0 {name=Mrq_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on at VCMO, output short"}
C {lv_pmos.sym} 4700 850 0 0 {name=Mrq_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on at VCMO, output short"}
C {lv_nmos.sym} 5000 850 0 0 {name=Meq_n model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u info="IF 0.5 on at VCMO, small for OTA1's load"}
C {lv_pmos.sym} 5300 850 0 0 {name=Meq_p model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u info="IF 1.7 on at VCMO, equaliser"}
