v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/netlist_to_schematic.py from cells/phase_gen.spice. Do not edit.} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 20 0 0 {name=p2 lab=CAL}
C {ipin.sym} -300 40 0 0 {name=p3 lab=EQ}
C {ipin.sym} -300 60 0 0 {name=p4 lab=INTRST}
C {ipin.sym} -300 80 0 0 {name=p5 lab=D}
C {ipin.sym} -300 100 0 0 {name=p6 lab=DB}
C {opin.sym} -300 120 0 0 {name=p7 lab=PH1}
C {opin.sym} -300 140 0 0 {name=p8 lab=PH1B}
C {opin.sym} -300 160 0 0 {name=p9 lab=PH2}
C {opin.sym} -300 180 0 0 {name=p10 lab=PH2B}
C {opin.sym} -300 200 0 0 {name=p11 lab=PH1E}
C {opin.sym} -300 220 0 0 {name=p12 lab=PH2E}
C {opin.sym} -300 240 0 0 {name=p13 lab=PH2E1}
C {opin.sym} -300 260 0 0 {name=p14 lab=PH1S}
C {opin.sym} -300 280 0 0 {name=p15 lab=PH1SB}
C {opin.sym} -300 300 0 0 {name=p16 lab=REFP}
C {opin.sym} -300 320 0 0 {name=p17 lab=REFPB}
C {opin.sym} -300 340 0 0 {name=p18 lab=REFN}
C {opin.sym} -300 360 0 0 {name=p19 lab=REFNB}
C {opin.sym} -300 380 0 0 {name=p20 lab=CKC}
C {opin.sym} -300 400 0 0 {name=p21 lab=CLKN}
C {opin.sym} -300 420 0 0 {name=p22 lab=CALD}
C {opin.sym} -300 440 0 0 {name=p23 lab=CALB}
C {opin.sym} -300 460 0 0 {name=p24 lab=EQD}
C {opin.sym} -300 480 0 0 {name=p25 lab=EQB}
C {iopin.sym} -300 500 0 0 {name=p26 lab=RSTS}
C {iopin.sym} -300 520 0 0 {name=p27 lab=RST1}
C {iopin.sym} -300 540 0 0 {name=p28 lab=RST1B}
C {iopin.sym} -300 560 0 0 {name=p29 lab=RST2}
C {iopin.sym} -300 580 0 0 {name=p30 lab=RST2B}
C {iopin.sym} -300 600 0 0 {name=p31 lab=VDD}
C {iopin.sym} -300 620 0 0 {name=p32 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=Xclkb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 360 0 0 0 {name=Xclkn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 0 0 0 {name=l3 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=clkb}
T {controller clock, rising when CLK falls} 320 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 720 0 0 0 {name=Xnor1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 0 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 -20 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 660 20 0 0 {name=l7 sig_type=std_logic lab=PH2}
T {high only after phase 2 has fully opened} 680 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 0 0 0 {name=Xd1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1120 0 0 0 {name=l8 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1040 0 0 0 {name=l9 sig_type=std_logic lab=n1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 0 0 0 {name=Xd1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1400 0 0 0 {name=l11 sig_type=std_logic lab=d1a}
T {lead tap, two bare inverters and the late gate} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 0 0 0 {name=Xd1c VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1840 0 0 0 {name=l12 sig_type=std_logic lab=d1c}
C {lab_pin.sym} 1760 0 0 0 {name=l13 sig_type=std_logic lab=d1b}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=Cd1c model=cap_cmim spiceprefix=X w=17u l=17u}
C {lab_pin.sym} 0 210 0 0 {name=l14 sig_type=std_logic lab=d1c}
C {lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {430 fF, most of the gap} -40 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 240 0 0 {name=Xd1d VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 240 0 0 {name=l16 sig_type=std_logic lab=d1d}
C {lab_pin.sym} 320 240 0 0 {name=l17 sig_type=std_logic lab=d1c}
T {gap tap, 1 ns at ff, -40 C, squared before the gates} 320 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 720 240 0 0 {name=Xe1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 240 0 0 {name=l18 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 660 220 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 660 260 0 0 {name=l20 sig_type=std_logic lab=d1d}
T {rises after the gap, falls at once} 680 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1080 240 0 0 {name=Xp1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 240 0 0 {name=l21 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1000 200 0 0 {name=l22 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1000 240 0 0 {name=l23 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1000 280 0 0 {name=l24 sig_type=std_logic lab=d1d}
T {late phase, falls one lead after the early one} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1440 240 0 0 {name=Xp1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1480 240 0 0 {name=l25 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1400 240 0 0 {name=l26 sig_type=std_logic lab=PH1B}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1800 240 0 0 {name=Xnor2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1860 240 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1740 220 0 0 {name=l28 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1740 260 0 0 {name=l29 sig_type=std_logic lab=PH1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 480 0 0 {name=Xd2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 480 0 0 {name=l30 sig_type=std_logic lab=d2a}
C {lab_pin.sym} -40 480 0 0 {name=l31 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 480 0 0 {name=Xd2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 480 0 0 {name=l32 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 320 480 0 0 {name=l33 sig_type=std_logic lab=d2a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 480 0 0 {name=Xd2c VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 480 0 0 {name=l34 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 680 480 0 0 {name=l35 sig_type=std_logic lab=d2b}
C {sg13g2_pr/cap_cmim.sym} 1080 480 0 0 {name=Cd2c model=cap_cmim spiceprefix=X w=17u l=17u}
C {lab_pin.sym} 1080 450 0 0 {name=l36 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 1080 510 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 480 0 0 {name=Xd2d VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1480 480 0 0 {name=l38 sig_type=std_logic lab=d2d}
C {lab_pin.sym} 1400 480 0 0 {name=l39 sig_type=std_logic lab=d2c}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1800 480 0 0 {name=Xe2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1860 480 0 0 {name=l40 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 1740 460 0 0 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1740 500 0 0 {name=l42 sig_type=std_logic lab=d2d}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 0 720 0 0 {name=Xe2c VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 720 0 0 {name=l43 sig_type=std_logic lab=PH2E1}
C {lab_pin.sym} -60 680 0 0 {name=l44 sig_type=std_logic lab=n2}
C {lab_pin.sym} -60 720 0 0 {name=l45 sig_type=std_logic lab=d2d}
C {lab_pin.sym} -60 760 0 0 {name=l46 sig_type=std_logic lab=CALB}
T {first integrator's summing switch, open through the trim} -40 760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 360 720 0 0 {name=Xp2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 440 720 0 0 {name=l47 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 280 680 0 0 {name=l48 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 280 720 0 0 {name=l49 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 280 760 0 0 {name=l50 sig_type=std_logic lab=d2d}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 720 720 0 0 {name=Xp2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 720 0 0 {name=l51 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 680 720 0 0 {name=l52 sig_type=std_logic lab=PH2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1080 720 0 0 {name=Xckc VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1120 720 0 0 {name=l53 sig_type=std_logic lab=CKC}
C {lab_pin.sym} 1040 720 0 0 {name=l54 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1440 720 0 0 {name=Xs1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1500 720 0 0 {name=l55 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 1380 700 0 0 {name=l56 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1380 740 0 0 {name=l57 sig_type=std_logic lab=CALD}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 720 0 0 {name=Xs1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1840 720 0 0 {name=l58 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 1760 720 0 0 {name=l59 sig_type=std_logic lab=PH1S}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 960 0 0 {name=Xrpb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 960 0 0 {name=l60 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} -60 920 0 0 {name=l61 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -60 960 0 0 {name=l62 sig_type=std_logic lab=D}
C {lab_pin.sym} -60 1000 0 0 {name=l63 sig_type=std_logic lab=CALB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 360 960 0 0 {name=Xrp VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 960 0 0 {name=l64 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 320 960 0 0 {name=l65 sig_type=std_logic lab=REFPB}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 720 960 0 0 {name=Xrnb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 960 0 0 {name=l66 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 660 920 0 0 {name=l67 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 660 960 0 0 {name=l68 sig_type=std_logic lab=DB}
C {lab_pin.sym} 660 1000 0 0 {name=l69 sig_type=std_logic lab=CALB}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1080 960 0 0 {name=Xrn VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1120 960 0 0 {name=l70 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1040 960 0 0 {name=l71 sig_type=std_logic lab=REFNB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 960 0 0 {name=Xcalb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1480 960 0 0 {name=l72 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1400 960 0 0 {name=l73 sig_type=std_logic lab=CAL}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 960 0 0 {name=Xcald VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1840 960 0 0 {name=l74 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 1760 960 0 0 {name=l75 sig_type=std_logic lab=CALB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1200 0 0 {name=Xeqb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 1200 0 0 {name=l76 sig_type=std_logic lab=EQB}
C {lab_pin.sym} -40 1200 0 0 {name=l77 sig_type=std_logic lab=EQ}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 1200 0 0 {name=Xeqd VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 1200 0 0 {name=l78 sig_type=std_logic lab=EQD}
C {lab_pin.sym} 320 1200 0 0 {name=l79 sig_type=std_logic lab=EQB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 720 1200 0 0 {name=Xrst VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 1180 0 0 {name=l80 sig_type=std_logic lab=rsts_q}
C {lab_pin.sym} 810 1200 0 0 {name=l81 sig_type=std_logic lab=rsts_qn}
C {lab_pin.sym} 630 1180 0 0 {name=l82 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 630 1200 0 0 {name=l83 sig_type=std_logic lab=INTRST}
C {lab_pin.sym} 630 1220 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1080 1200 0 0 {name=Xrsts VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1120 1200 0 0 {name=l85 sig_type=std_logic lab=RSTS}
C {lab_pin.sym} 1040 1200 0 0 {name=l86 sig_type=std_logic lab=rsts_q}
T {first integrator's summing-node clamp} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1440 1200 0 0 {name=Xrst1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1500 1200 0 0 {name=l87 sig_type=std_logic lab=RST1}
C {lab_pin.sym} 1380 1180 0 0 {name=l88 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 1380 1220 0 0 {name=l89 sig_type=std_logic lab=rsts_q}
T {output short of the first integrator, free in calibration} 1400 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 1200 0 0 {name=Xrst1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1840 1200 0 0 {name=l90 sig_type=std_logic lab=RST1B}
C {lab_pin.sym} 1760 1200 0 0 {name=l91 sig_type=std_logic lab=RST1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 1440 0 0 {name=Xrst2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 1440 0 0 {name=l92 sig_type=std_logic lab=RST2}
C {lab_pin.sym} -60 1420 0 0 {name=l93 sig_type=std_logic lab=rsts_q}
C {lab_pin.sym} -60 1460 0 0 {name=l94 sig_type=std_logic lab=CALD}
T {second integrator held shorted through the whole trim} -40 1480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 360 1440 0 0 {name=Xrst2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 400 1440 0 0 {name=l95 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 320 1440 0 0 {name=l96 sig_type=std_logic lab=RST2}
C {capa.sym} 0 1880 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 1850 0 0 {name=l97 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 0 1910 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {capa.sym} 120 1880 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 120 1850 0 0 {name=l99 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 120 1910 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1880 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 240 1850 0 0 {name=l101 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 240 1910 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 360 1880 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 360 1850 0 0 {name=l103 sig_type=std_logic lab=CKC}
C {lab_pin.sym} 360 1910 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1880 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 480 1850 0 0 {name=l105 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 480 1910 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1880 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 600 1850 0 0 {name=l107 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 600 1910 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1880 0 0 {name=Cw7 value=5f m=1}
C {lab_pin.sym} 720 1850 0 0 {name=l109 sig_type=std_logic lab=D}
C {lab_pin.sym} 720 1910 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {capa.sym} 840 1880 0 0 {name=Cw8 value=5f m=1}
C {lab_pin.sym} 840 1850 0 0 {name=l111 sig_type=std_logic lab=DB}
C {lab_pin.sym} 840 1910 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {capa.sym} 960 1880 0 0 {name=Cw9 value=5f m=1}
C {lab_pin.sym} 960 1850 0 0 {name=l113 sig_type=std_logic lab=EQ}
C {lab_pin.sym} 960 1910 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1880 0 0 {name=Cw10 value=5f m=1}
C {lab_pin.sym} 1080 1850 0 0 {name=l115 sig_type=std_logic lab=EQB}
C {lab_pin.sym} 1080 1910 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1880 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 1200 1850 0 0 {name=l117 sig_type=std_logic lab=EQD}
C {lab_pin.sym} 1200 1910 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 1880 0 0 {name=Cw12 value=5f m=1}
C {lab_pin.sym} 1320 1850 0 0 {name=l119 sig_type=std_logic lab=INTRST}
C {lab_pin.sym} 1320 1910 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2000 0 0 {name=Cw13 value=5f m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l121 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 0 2030 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2000 0 0 {name=Cw14 value=5f m=1}
C {lab_pin.sym} 120 1970 0 0 {name=l123 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 120 2030 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2000 0 0 {name=Cw15 value=5f m=1}
C {lab_pin.sym} 240 1970 0 0 {name=l125 sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 240 2030 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2000 0 0 {name=Cw16 value=5f m=1}
C {lab_pin.sym} 360 1970 0 0 {name=l127 sig_type=std_logic lab=PH1S}
C {lab_pin.sym} 360 2030 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2000 0 0 {name=Cw17 value=5f m=1}
C {lab_pin.sym} 480 1970 0 0 {name=l129 sig_type=std_logic lab=PH1SB}
C {lab_pin.sym} 480 2030 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2000 0 0 {name=Cw18 value=5f m=1}
C {lab_pin.sym} 600 1970 0 0 {name=l131 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 600 2030 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2000 0 0 {name=Cw19 value=5f m=1}
C {lab_pin.sym} 720 1970 0 0 {name=l133 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 720 2030 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2000 0 0 {name=Cw20 value=5f m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l135 sig_type=std_logic lab=PH2E}
C {lab_pin.sym} 840 2030 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2000 0 0 {name=Cw21 value=5f m=1}
C {lab_pin.sym} 960 1970 0 0 {name=l137 sig_type=std_logic lab=PH2E1}
C {lab_pin.sym} 960 2030 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2000 0 0 {name=Cw22 value=5f m=1}
C {lab_pin.sym} 1080 1970 0 0 {name=l139 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1080 2030 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2000 0 0 {name=Cw23 value=5f m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l141 sig_type=std_logic lab=REFNB}
C {lab_pin.sym} 1200 2030 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2000 0 0 {name=Cw24 value=5f m=1}
C {lab_pin.sym} 1320 1970 0 0 {name=l143 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1320 2030 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2120 0 0 {name=Cw25 value=5f m=1}
C {lab_pin.sym} 0 2090 0 0 {name=l145 sig_type=std_logic lab=REFPB}
C {lab_pin.sym} 0 2150 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2120 0 0 {name=Cw26 value=5f m=1}
C {lab_pin.sym} 120 2090 0 0 {name=l147 sig_type=std_logic lab=RST1}
C {lab_pin.sym} 120 2150 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2120 0 0 {name=Cw27 value=5f m=1}
C {lab_pin.sym} 240 2090 0 0 {name=l149 sig_type=std_logic lab=RST1B}
C {lab_pin.sym} 240 2150 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2120 0 0 {name=Cw28 value=5f m=1}
C {lab_pin.sym} 360 2090 0 0 {name=l151 sig_type=std_logic lab=RST2}
C {lab_pin.sym} 360 2150 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2120 0 0 {name=Cw29 value=5f m=1}
C {lab_pin.sym} 480 2090 0 0 {name=l153 sig_type=std_logic lab=RST2B}
C {lab_pin.sym} 480 2150 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2120 0 0 {name=Cw30 value=5f m=1}
C {lab_pin.sym} 600 2090 0 0 {name=l155 sig_type=std_logic lab=RSTS}
C {lab_pin.sym} 600 2150 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2120 0 0 {name=Cw31 value=2f m=1}
C {lab_pin.sym} 720 2090 0 0 {name=l157 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 720 2150 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 840 2120 0 0 {name=Cw32 value=2f m=1}
C {lab_pin.sym} 840 2090 0 0 {name=l159 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 840 2150 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 960 2120 0 0 {name=Cw33 value=2f m=1}
C {lab_pin.sym} 960 2090 0 0 {name=l161 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 960 2150 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 1080 2120 0 0 {name=Cw34 value=2f m=1}
C {lab_pin.sym} 1080 2090 0 0 {name=l163 sig_type=std_logic lab=d1c}
C {lab_pin.sym} 1080 2150 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2120 0 0 {name=Cw35 value=2f m=1}
C {lab_pin.sym} 1200 2090 0 0 {name=l165 sig_type=std_logic lab=d1d}
C {lab_pin.sym} 1200 2150 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 1320 2120 0 0 {name=Cw36 value=2f m=1}
C {lab_pin.sym} 1320 2090 0 0 {name=l167 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1320 2150 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2240 0 0 {name=Cw37 value=2f m=1}
C {lab_pin.sym} 0 2210 0 0 {name=l169 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 0 2270 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 120 2240 0 0 {name=Cw38 value=2f m=1}
C {lab_pin.sym} 120 2210 0 0 {name=l171 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 120 2270 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 240 2240 0 0 {name=Cw39 value=2f m=1}
C {lab_pin.sym} 240 2210 0 0 {name=l173 sig_type=std_logic lab=d2d}
C {lab_pin.sym} 240 2270 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 360 2240 0 0 {name=Cw40 value=2f m=1}
C {lab_pin.sym} 360 2210 0 0 {name=l175 sig_type=std_logic lab=n1}
C {lab_pin.sym} 360 2270 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 480 2240 0 0 {name=Cw41 value=2f m=1}
C {lab_pin.sym} 480 2210 0 0 {name=l177 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 2270 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2240 0 0 {name=Cw42 value=2f m=1}
C {lab_pin.sym} 600 2210 0 0 {name=l179 sig_type=std_logic lab=rsts_q}
C {lab_pin.sym} 600 2270 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 720 2240 0 0 {name=Cw43 value=2f m=1}
C {lab_pin.sym} 720 2210 0 0 {name=l181 sig_type=std_logic lab=rsts_qn}
C {lab_pin.sym} 720 2270 0 0 {name=l182 sig_type=std_logic lab=VSS}
