v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
T {@symname} -40 -125 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
L 4 -100 -90 -80 -90 {}
T {VDD} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 4 -100 -70 -80 -70 {}
T {VSS} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BUS dir=inout}
L 4 -100 -50 -80 -50 {}
T {BUS} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VPARK dir=inout}
L 4 -100 -30 -80 -30 {}
T {VPARK} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ON dir=in}
L 4 -100 -10 -80 -10 {}
T {ON} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SMP dir=in}
L 4 -100 10 -80 10 {}
T {SMP} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VGR dir=in}
L 4 -100 30 -80 30 {}
T {VGR} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VCR dir=in}
L 4 -100 50 -80 50 {}
T {VCR} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VBN dir=in}
L 4 -100 70 -80 70 {}
T {VBN} -75 64 0 0 0.2 0.2 {}
