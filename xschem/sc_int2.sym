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
L 4 -100 530 100 530 {}
L 4 -100 -10 -100 530 {}
L 4 100 -10 100 530 {}
T {@symname} -60 535 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=X1P dir=in}
L 7 -120 10 -100 10 {}
T {X1P} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=X1N dir=in}
L 7 -120 30 -100 30 {}
T {X1N} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VREFP dir=in}
L 7 -120 50 -100 50 {}
T {VREFP} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VREFN dir=in}
L 7 -120 70 -100 70 {}
T {VREFN} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=VCMI dir=in}
L 7 -120 90 -100 90 {}
T {VCMI} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=VCMO dir=in}
L 7 -120 110 -100 110 {}
T {VCMO} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=OTAP dir=inout}
L 7 -120 130 -100 130 {}
T {OTAP} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=OTAN dir=inout}
L 7 -120 150 -100 150 {}
T {OTAN} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=OUTP dir=inout}
L 7 -120 170 -100 170 {}
T {OUTP} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=OUTN dir=inout}
L 7 -120 190 -100 190 {}
T {OUTN} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=PH1 dir=in}
L 7 -120 210 -100 210 {}
T {PH1} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=PH1B dir=in}
L 7 -120 230 -100 230 {}
T {PH1B} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=PH2 dir=in}
L 7 -120 250 -100 250 {}
T {PH2} -95 244 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=PH2B dir=in}
L 7 -120 270 -100 270 {}
T {PH2B} -95 264 0 0 0.2 0.2 {}
B 5 -122.5 287.5 -117.5 292.5 {name=PH1S dir=in}
L 7 -120 290 -100 290 {}
T {PH1S} -95 284 0 0 0.2 0.2 {}
B 5 -122.5 307.5 -117.5 312.5 {name=PH1SB dir=in}
L 7 -120 310 -100 310 {}
T {PH1SB} -95 304 0 0 0.2 0.2 {}
B 5 -122.5 327.5 -117.5 332.5 {name=PH1E dir=in}
L 7 -120 330 -100 330 {}
T {PH1E} -95 324 0 0 0.2 0.2 {}
B 5 -122.5 347.5 -117.5 352.5 {name=PH2E dir=in}
L 7 -120 350 -100 350 {}
T {PH2E} -95 344 0 0 0.2 0.2 {}
B 5 -122.5 367.5 -117.5 372.5 {name=REFP dir=in}
L 7 -120 370 -100 370 {}
T {REFP} -95 364 0 0 0.2 0.2 {}
B 5 -122.5 387.5 -117.5 392.5 {name=REFPB dir=in}
L 7 -120 390 -100 390 {}
T {REFPB} -95 384 0 0 0.2 0.2 {}
B 5 -122.5 407.5 -117.5 412.5 {name=REFN dir=in}
L 7 -120 410 -100 410 {}
T {REFN} -95 404 0 0 0.2 0.2 {}
B 5 -122.5 427.5 -117.5 432.5 {name=REFNB dir=in}
L 7 -120 430 -100 430 {}
T {REFNB} -95 424 0 0 0.2 0.2 {}
B 5 -122.5 447.5 -117.5 452.5 {name=RST2 dir=in}
L 7 -120 450 -100 450 {}
T {RST2} -95 444 0 0 0.2 0.2 {}
B 5 -122.5 467.5 -117.5 472.5 {name=RST2B dir=in}
L 7 -120 470 -100 470 {}
T {RST2B} -95 464 0 0 0.2 0.2 {}
B 5 -122.5 487.5 -117.5 492.5 {name=VDD dir=inout}
L 7 -120 490 -100 490 {}
T {VDD} -95 484 0 0 0.2 0.2 {}
B 5 -122.5 507.5 -117.5 512.5 {name=VSS dir=inout}
L 7 -120 510 -100 510 {}
T {VSS} -95 504 0 0 0.2 0.2 {}
