v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 390 100 390 {}
L 4 -100 -10 -100 390 {}
L 4 100 -10 100 390 {}
T {@symname} -60 395 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CLK dir=in}
L 7 -120 10 -100 10 {}
T {CLK} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=CAL dir=in}
L 7 -120 30 -100 30 {}
T {CAL} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=EQ dir=in}
L 7 -120 50 -100 50 {}
T {EQ} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=INTRST dir=in}
L 7 -120 70 -100 70 {}
T {INTRST} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=D dir=in}
L 7 -120 90 -100 90 {}
T {D} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=DB dir=in}
L 7 -120 110 -100 110 {}
T {DB} -95 104 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=PH1 dir=out}
L 7 120 10 100 10 {}
T {PH1} 50 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=PH1B dir=out}
L 7 120 30 100 30 {}
T {PH1B} 50 24 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=PH2 dir=out}
L 7 120 50 100 50 {}
T {PH2} 50 44 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=PH2B dir=out}
L 7 120 70 100 70 {}
T {PH2B} 50 64 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=PH1E dir=out}
L 7 120 90 100 90 {}
T {PH1E} 50 84 0 0 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=PH2E dir=out}
L 7 120 110 100 110 {}
T {PH2E} 50 104 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=PH2E1 dir=out}
L 7 120 130 100 130 {}
T {PH2E1} 50 124 0 0 0.2 0.2 {}
B 5 117.5 147.5 122.5 152.5 {name=PH1S dir=out}
L 7 120 150 100 150 {}
T {PH1S} 50 144 0 0 0.2 0.2 {}
B 5 117.5 167.5 122.5 172.5 {name=PH1SB dir=out}
L 7 120 170 100 170 {}
T {PH1SB} 50 164 0 0 0.2 0.2 {}
B 5 117.5 187.5 122.5 192.5 {name=REFP dir=out}
L 7 120 190 100 190 {}
T {REFP} 50 184 0 0 0.2 0.2 {}
B 5 117.5 207.5 122.5 212.5 {name=REFPB dir=out}
L 7 120 210 100 210 {}
T {REFPB} 50 204 0 0 0.2 0.2 {}
B 5 117.5 227.5 122.5 232.5 {name=REFN dir=out}
L 7 120 230 100 230 {}
T {REFN} 50 224 0 0 0.2 0.2 {}
B 5 117.5 247.5 122.5 252.5 {name=REFNB dir=out}
L 7 120 250 100 250 {}
T {REFNB} 50 244 0 0 0.2 0.2 {}
B 5 117.5 267.5 122.5 272.5 {name=CKC dir=out}
L 7 120 270 100 270 {}
T {CKC} 50 264 0 0 0.2 0.2 {}
B 5 117.5 287.5 122.5 292.5 {name=CLKN dir=out}
L 7 120 290 100 290 {}
T {CLKN} 50 284 0 0 0.2 0.2 {}
B 5 117.5 307.5 122.5 312.5 {name=CALD dir=out}
L 7 120 310 100 310 {}
T {CALD} 50 304 0 0 0.2 0.2 {}
B 5 117.5 327.5 122.5 332.5 {name=CALB dir=out}
L 7 120 330 100 330 {}
T {CALB} 50 324 0 0 0.2 0.2 {}
B 5 117.5 347.5 122.5 352.5 {name=EQD dir=out}
L 7 120 350 100 350 {}
T {EQD} 50 344 0 0 0.2 0.2 {}
B 5 117.5 367.5 122.5 372.5 {name=EQB dir=out}
L 7 120 370 100 370 {}
T {EQB} 50 364 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=RSTS dir=inout}
L 7 -120 130 -100 130 {}
T {RSTS} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=RST1 dir=inout}
L 7 -120 150 -100 150 {}
T {RST1} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=RST1B dir=inout}
L 7 -120 170 -100 170 {}
T {RST1B} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=RST2 dir=inout}
L 7 -120 190 -100 190 {}
T {RST2} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=RST2B dir=inout}
L 7 -120 210 -100 210 {}
T {RST2B} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=VDD dir=inout}
L 7 -120 230 -100 230 {}
T {VDD} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=VSS dir=inout}
L 7 -120 250 -100 250 {}
T {VSS} -95 244 0 0 0.2 0.2 {}
