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
L 4 -100 290 100 290 {}
L 4 -100 -10 -100 290 {}
L 4 100 -10 100 290 {}
T {@symname} -60 295 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=INP dir=in}
L 7 -120 10 -100 10 {}
T {INP} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=INN dir=in}
L 7 -120 30 -100 30 {}
T {INN} -95 24 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=OUTP dir=out}
L 7 120 10 100 10 {}
T {OUTP} 50 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=OUTN dir=out}
L 7 120 30 100 30 {}
T {OUTN} 50 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VCMO dir=in}
L 7 -120 50 -100 50 {}
T {VCMO} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=CMC dir=inout}
L 7 -120 70 -100 70 {}
T {CMC} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=VBP dir=in}
L 7 -120 90 -100 90 {}
T {VBP} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=VBPC dir=in}
L 7 -120 110 -100 110 {}
T {VBPC} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=VBNC dir=in}
L 7 -120 130 -100 130 {}
T {VBNC} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=VBN dir=in}
L 7 -120 150 -100 150 {}
T {VBN} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=PH1 dir=in}
L 7 -120 170 -100 170 {}
T {PH1} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=PH1B dir=in}
L 7 -120 190 -100 190 {}
T {PH1B} -95 184 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=PH2 dir=in}
L 7 -120 210 -100 210 {}
T {PH2} -95 204 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=PH2B dir=in}
L 7 -120 230 -100 230 {}
T {PH2B} -95 224 0 0 0.2 0.2 {}
B 5 -122.5 247.5 -117.5 252.5 {name=VDD dir=inout}
L 7 -120 250 -100 250 {}
T {VDD} -95 244 0 0 0.2 0.2 {}
B 5 -122.5 267.5 -117.5 272.5 {name=VSS dir=inout}
L 7 -120 270 -100 270 {}
T {VSS} -95 264 0 0 0.2 0.2 {}
