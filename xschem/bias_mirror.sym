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
L 4 -100 150 100 150 {}
L 4 -100 -10 -100 150 {}
L 4 100 -10 100 150 {}
T {@symname} -60 155 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -122.5 7.5 -117.5 12.5 {name=IBIAS dir=in}
L 7 -120 10 -100 10 {}
T {IBIAS} -95 4 0 0 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VBP dir=out}
L 7 120 10 100 10 {}
T {VBP} 50 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VBPC dir=out}
L 7 120 30 100 30 {}
T {VBPC} 50 24 0 0 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=VBNC dir=out}
L 7 120 50 100 50 {}
T {VBNC} 50 44 0 0 0.2 0.2 {}
B 5 117.5 67.5 122.5 72.5 {name=VBN dir=out}
L 7 120 70 100 70 {}
T {VBN} 50 64 0 0 0.2 0.2 {}
B 5 117.5 87.5 122.5 92.5 {name=IREF_DAC dir=out}
L 7 120 90 100 90 {}
T {IREF_DAC} 50 84 0 0 0.2 0.2 {}
B 5 117.5 107.5 122.5 112.5 {name=VCMO dir=out}
L 7 120 110 100 110 {}
T {VCMO} 50 104 0 0 0.2 0.2 {}
B 5 117.5 127.5 122.5 132.5 {name=VCMI dir=out}
L 7 120 130 100 130 {}
T {VCMI} 50 124 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VDD dir=inout}
L 7 -120 30 -100 30 {}
T {VDD} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VSS dir=inout}
L 7 -120 50 -100 50 {}
T {VSS} -95 44 0 0 0.2 0.2 {}
