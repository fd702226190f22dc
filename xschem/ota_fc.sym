v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=OUT dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VBPC dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=VBN dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=VBNC dir=in}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {OUT} 75 -76 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {VBP} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {VBPC} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {VBN} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {VBNC} -75 64 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.3 0.3 {}
