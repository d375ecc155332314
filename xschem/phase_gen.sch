v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 100 -120 2500 -120 {}
T {phase_gen.sch  non-overlapping phases and switch drivers} 100 -100 0 0 0.6 0.6 {}
L 4 100 -40 2500 -40 {}
T {Every line swings from 0 to VDD (1.2 V at tt). PH1 and its early phase PH1E are high while CLK is high, PH2 and PH2E while it is low.
In the phase_gen bench at tt each phase opens 1.75 ns after the other has closed, each early phase falls 0.93 ns ahead of its late one,
and PH1 rises 3.3 ns after CLK.} 100 -10 0 0 0.25 0.25 {}
C {ipin.sym} 100 650 0 0 {name=p1 lab=CLK}
C {ipin.sym} 100 1960 0 0 {name=p2 lab=CAL}
C {ipin.sym} 100 2120 0 0 {name=p3 lab=EQ}
C {ipin.sym} 100 2340 0 0 {name=p4 lab=INTRST}
C {ipin.sym} 100 1560 0 0 {name=p5 lab=D}
C {ipin.sym} 100 1760 0 0 {name=p6 lab=DB}
C {opin.sym} 2400 420 0 0 {name=p7 lab=PH1}
C {opin.sym} 2400 500 0 0 {name=p8 lab=PH1B}
C {opin.sym} 2400 920 0 0 {name=p9 lab=PH2}
C {opin.sym} 2400 1000 0 0 {name=p10 lab=PH2B}
C {opin.sym} 2400 320 0 0 {name=p11 lab=PH1E}
C {opin.sym} 2400 820 0 0 {name=p12 lab=PH2E}
C {opin.sym} 2400 1080 0 0 {name=p13 lab=PH2E1}
C {opin.sym} 2400 1420 0 0 {name=p14 lab=PH1S}
C {opin.sym} 2400 1350 0 0 {name=p15 lab=PH1SB}
C {opin.sym} 2400 1560 0 0 {name=p16 lab=REFP}
C {opin.sym} 2400 1620 0 0 {name=p17 lab=REFPB}
C {opin.sym} 2400 1760 0 0 {name=p18 lab=REFN}
C {opin.sym} 2400 1820 0 0 {name=p19 lab=REFNB}
C {opin.sym} 2400 1180 0 0 {name=p20 lab=CKC}
C {opin.sym} 2400 650 0 0 {name=p21 lab=CLKN}
C {opin.sym} 2400 1960 0 0 {name=p22 lab=CALD}
C {opin.sym} 2400 2020 0 0 {name=p23 lab=CALB}
C {opin.sym} 2400 2120 0 0 {name=p24 lab=EQD}
C {opin.sym} 2400 2180 0 0 {name=p25 lab=EQB}
C {iopin.sym} 2400 2320 0 0 {name=p26 lab=RSTS}
C {iopin.sym} 2400 2500 0 0 {name=p27 lab=RST1}
C {iopin.sym} 2400 2440 0 0 {name=p28 lab=RST1B}
C {iopin.sym} 2400 2660 0 0 {name=p29 lab=RST2}
C {iopin.sym} 2400 2600 0 0 {name=p30 lab=RST2B}
C {iopin.sym} 100 2760 0 1 {name=p31 lab=VDD}
C {iopin.sym} 100 2800 0 1 {name=p32 lab=VSS}

T {clock input} 100 540 0 0 0.35 0.35 {}
L 4 100 590 350 590 {}
N 100 650 200 650 {}
N 200 650 260 650 {}
N 340 650 400 650 {}
N 400 650 460 650 {}
N 400 650 400 380 {}
N 400 380 500 380 {}
C {lab_wire.sym} 400 500 0 1 {name=l1 sig_type=std_logic lab=clkb}
N 540 650 2400 650 {}
N 200 650 200 880 {}
N 200 880 500 880 {}
T {controller clock, rising when CLK falls} 440 680 0 0 0.15 0.15 {}

T {phase 1 latch half} 500 200 0 0 0.35 0.35 {}
L 4 500 250 1100 250 {}
T {The gap stage is a kit inverter loaded by a MIM capacitor and squared by the next inverter, so that no slow edge reaches a gate with
stacked inputs. Both delays run from the latch output at once, so that a clock edge passes through one lead and one gap with nothing
trailing, because this cell's transient cost is set by how long some stage is still switching after each edge.} 1150 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 420 0 0 {name=l2 sig_type=std_logic lab=PH2}
N 620 400 650 400 {}
N 650 400 680 400 {}
N 650 400 650 300 {}
N 650 300 1380 300 {}
N 1380 300 1380 360 {}
N 1380 360 1420 360 {}
C {lab_wire.sym} 1000 300 0 1 {name=l3 sig_type=std_logic lab=n1}
N 760 400 840 400 {}
C {lab_wire.sym} 800 400 0 1 {name=l4 sig_type=std_logic lab=d1a}
N 920 400 1000 400 {}
C {lab_wire.sym} 960 400 0 1 {name=l5 sig_type=std_logic lab=d1b}
N 1080 400 1120 400 {}
N 1120 400 1200 400 {}
N 1120 400 1120 440 {}
C {lab_wire.sym} 1160 400 0 1 {name=l6 sig_type=std_logic lab=d1c}
N 1120 500 1120 530 {}
C {lab_pin.sym} 1120 530 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 1280 400 1340 400 {}
N 1340 400 1420 400 {}
C {lab_wire.sym} 1310 400 0 1 {name=l8 sig_type=std_logic lab=d1d}
N 1340 400 1340 460 {}
N 1340 460 1680 460 {}
N 1540 380 1600 380 {}
N 1600 380 1680 380 {}
N 1600 380 1600 320 {}
N 1600 320 2400 320 {}
C {lab_pin.sym} 1680 420 0 0 {name=l9 sig_type=std_logic lab=d1b}
N 1840 420 1880 420 {}
N 1880 420 1920 420 {}
N 1880 420 1880 500 {}
N 1880 500 2400 500 {}
N 2000 420 2400 420 {}
T {high only after phase 2 has fully opened} 500 440 0 0 0.15 0.15 {}
T {lead tap, two bare inverters and the late gate} 840 350 0 0 0.15 0.15 {}
T {gap tap, 1 ns at ff, -40 C} 1200 350 0 0 0.15 0.15 {}
T {430 fF, most of the gap} 1135 505 0 0 0.15 0.15 {}
T {rises after the gap, falls at once} 1420 475 0 0 0.15 0.15 {}
T {late phase, falls one lead
after the early one} 1700 475 0 0 0.15 0.15 {}
T {x2 drive for the switch gates} 1930 455 0 0 0.15 0.15 {}

T {phase 2 latch half} 500 700 0 0 0.35 0.35 {}
L 4 500 750 1100 750 {}
C {lab_pin.sym} 500 920 0 0 {name=l10 sig_type=std_logic lab=PH1}
N 620 900 640 900 {}
N 640 900 660 900 {}
N 660 900 680 900 {}
N 640 900 640 800 {}
N 640 800 1380 800 {}
N 1380 800 1380 860 {}
N 1380 860 1420 860 {}
C {lab_wire.sym} 1000 800 0 1 {name=l11 sig_type=std_logic lab=n2}
N 660 900 660 1000 {}
N 660 1000 680 1000 {}
N 760 1000 800 1000 {}
N 800 1000 800 1180 {}
N 800 1180 2400 1180 {}
N 760 900 840 900 {}
C {lab_wire.sym} 800 900 0 1 {name=l12 sig_type=std_logic lab=d2a}
N 920 900 1000 900 {}
C {lab_wire.sym} 960 900 0 1 {name=l13 sig_type=std_logic lab=d2b}
N 1080 900 1120 900 {}
N 1120 900 1200 900 {}
N 1120 900 1120 940 {}
C {lab_wire.sym} 1160 900 0 1 {name=l14 sig_type=std_logic lab=d2c}
N 1120 1000 1120 1030 {}
C {lab_pin.sym} 1120 1030 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1280 900 1340 900 {}
N 1340 900 1420 900 {}
C {lab_wire.sym} 1310 900 0 1 {name=l16 sig_type=std_logic lab=d2d}
N 1340 900 1340 960 {}
N 1340 960 1680 960 {}
N 1340 960 1340 1080 {}
N 1340 1080 1420 1080 {}
N 1540 880 1600 880 {}
N 1600 880 1680 880 {}
N 1600 880 1600 820 {}
N 1600 820 2400 820 {}
C {lab_pin.sym} 1680 920 0 0 {name=l17 sig_type=std_logic lab=d2b}
N 1840 920 1880 920 {}
N 1880 920 1920 920 {}
N 1880 920 1880 1000 {}
N 1880 1000 2400 1000 {}
N 2000 920 2400 920 {}
C {lab_pin.sym} 1420 1040 0 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 1120 0 0 {name=l19 sig_type=std_logic lab=CALB}
N 1540 1080 2400 1080 {}
T {first integrator's summing switch,
open through the trim} 1560 1100 0 0 0.15 0.15 {}
T {comparator clock} 700 1040 0 0 0.15 0.15 {}
T {The comparator fires as phase 2 starts to open, when x2 has long settled,
so that its regeneration overlaps the phase chain.} 840 1200 0 0 0.2 0.2 {}
T {x2 drive for the switch gates} 1930 955 0 0 0.15 0.15 {}

T {sampling phase, held open in calibration} 300 1250 0 0 0.35 0.35 {}
L 4 300 1300 1100 1300 {}
C {lab_pin.sym} 640 1330 0 0 {name=l20 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 640 1370 0 0 {name=l21 sig_type=std_logic lab=CALD}
N 760 1350 820 1350 {}
N 820 1350 860 1350 {}
N 820 1350 820 1420 {}
N 820 1420 2400 1420 {}
N 940 1350 2400 1350 {}

T {reference selection in phase 2, none through the trim} 300 1450 0 0 0.35 0.35 {}
L 4 300 1500 1300 1500 {}
C {lab_pin.sym} 640 1520 0 0 {name=l22 sig_type=std_logic lab=PH2}
N 100 1560 640 1560 {}
C {lab_pin.sym} 640 1600 0 0 {name=l23 sig_type=std_logic lab=CALB}
N 760 1560 820 1560 {}
N 820 1560 860 1560 {}
N 820 1560 820 1620 {}
N 820 1620 2400 1620 {}
N 940 1560 2400 1560 {}
C {lab_pin.sym} 640 1720 0 0 {name=l24 sig_type=std_logic lab=PH2}
N 100 1760 640 1760 {}
C {lab_pin.sym} 640 1800 0 0 {name=l25 sig_type=std_logic lab=CALB}
N 760 1760 820 1760 {}
N 820 1760 860 1760 {}
N 820 1760 820 1820 {}
N 820 1820 2400 1820 {}
N 940 1760 2400 1760 {}

T {calibration and equaliser drivers} 300 1870 0 0 0.35 0.35 {}
L 4 300 1920 1000 1920 {}
N 100 1960 260 1960 {}
N 340 1960 400 1960 {}
N 400 1960 460 1960 {}
N 400 1960 400 2020 {}
N 400 2020 2400 2020 {}
N 540 1960 2400 1960 {}
N 100 2120 260 2120 {}
N 340 2120 400 2120 {}
N 400 2120 460 2120 {}
N 400 2120 400 2180 {}
N 400 2180 2400 2180 {}
N 540 2120 2400 2120 {}

T {integrator reset, moved to the start of phase 1} 300 2230 0 0 0.35 0.35 {}
L 4 300 2280 1200 2280 {}
C {lab_pin.sym} 310 2320 0 0 {name=l26 sig_type=std_logic lab=CLK}
N 100 2340 310 2340 {}
C {lab_pin.sym} 310 2360 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 490 2320 560 2320 {}
N 560 2320 600 2320 {}
C {lab_wire.sym} 550 2320 0 0 {name=l28 sig_type=std_logic lab=rsts_q}
C {lab_pin.sym} 490 2340 0 1 {name=l29 sig_type=std_logic lab=rsts_qn}
N 680 2320 2400 2320 {}
N 560 2320 560 2460 {}
N 560 2460 640 2460 {}
N 560 2460 560 2580 {}
N 560 2580 640 2580 {}
C {lab_pin.sym} 640 2420 0 0 {name=l30 sig_type=std_logic lab=CALD}
C {lab_pin.sym} 640 2620 0 0 {name=l31 sig_type=std_logic lab=CALD}
N 760 2440 820 2440 {}
N 820 2440 860 2440 {}
N 820 2440 820 2500 {}
N 820 2500 2400 2500 {}
N 940 2440 2400 2440 {}
N 760 2600 820 2600 {}
N 820 2600 860 2600 {}
N 820 2600 820 2660 {}
N 820 2660 2400 2660 {}
N 940 2600 2400 2600 {}
T {The controller changes INTRST just after CLK falls, where it would race phase 2. Retiming it on the rising edge lets the first
phase 2 after the release integrate a clean sample. INTRST is low through the trim's decisions, so the first integrator's summing
nodes float there and Ci1 keeps its charge off OTA1's outputs.} 1000 2200 0 0 0.2 0.2 {}
T {first integrator's summing-node clamp} 1000 2335 0 0 0.15 0.15 {}
T {first integrator's output short, free in calibration} 1000 2455 0 0 0.15 0.15 {}
T {second integrator held shorted through the whole trim} 1000 2615 0 0 0.15 0.15 {}
T {inverts CLK for phase 1} 250 690 0 0 0.15 0.15 {}
T {high only after phase 1 has fully opened} 460 945 0 0 0.15 0.15 {}
T {lead tap, two bare inverters and the late gate} 840 850 0 0 0.15 0.15 {}
T {gap tap, 1 ns at ff, -40 C} 1200 850 0 0 0.15 0.15 {}
T {430 fF, most of the gap} 1135 1005 0 0 0.15 0.15 {}
T {rises after the gap, falls at once} 1430 975 0 0 0.15 0.15 {}
T {late phase, falls one lead
after the early one} 1700 975 0 0 0.15 0.15 {}
T {PH1S follows PH1 and stays low in calibration, x2 drive for the sampling switches} 980 1365 0 0 0.15 0.15 {}
T {REFP high in phase 2 when D is high, never in calibration, x2 drive for the reference switches} 980 1575 0 0 0.15 0.15 {}
T {REFN high in phase 2 when D is low, never in calibration, x2 drive for the reference switches} 980 1775 0 0 0.15 0.15 {}
T {kit inverters buffer CAL for the switch gates} 600 1975 0 0 0.15 0.15 {}
T {kit inverters buffer EQ for the equaliser gates} 600 2135 0 0 0.15 0.15 {}
T {retimes INTRST on the rising CLK edge} 1000 2290 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 650 0 0 {name=Xclkb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 650 0 0 {name=Xclkn VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 560 400 0 0 {name=Xnor1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 400 0 0 {name=Xd1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 880 400 0 0 {name=Xd1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 400 0 0 {name=Xd1c VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 1120 470 0 0 {name=Cd1c model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 400 0 0 {name=Xd1d VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1480 380 0 0 {name=Xe1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1760 420 0 0 {name=Xp1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1960 420 0 0 {name=Xp1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 560 900 0 0 {name=Xnor2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 900 0 0 {name=Xd2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 880 900 0 0 {name=Xd2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 900 0 0 {name=Xd2c VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cmim.sym} 1120 970 0 0 {name=Cd2c model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 900 0 0 {name=Xd2d VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1480 880 0 0 {name=Xe2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1480 1080 0 0 {name=Xe2c VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1760 920 0 0 {name=Xp2b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1960 920 0 0 {name=Xp2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 1000 0 0 {name=Xckc VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 700 1350 0 0 {name=Xs1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 1350 0 0 {name=Xs1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 700 1560 0 0 {name=Xrpb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 1560 0 0 {name=Xrp VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 700 1760 0 0 {name=Xrnb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 1760 0 0 {name=Xrn VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1960 0 0 {name=Xcalb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 1960 0 0 {name=Xcald VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 2120 0 0 {name=Xeqb VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 2120 0 0 {name=Xeqd VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 2340 0 0 {name=Xrst VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 640 2320 0 0 {name=Xrsts VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 700 2440 0 0 {name=Xrst1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 2440 0 0 {name=Xrst1b VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 700 2600 0 0 {name=Xrst2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 2600 0 0 {name=Xrst2b VDD=VDD VSS=VSS prefix=sg13g2_}
