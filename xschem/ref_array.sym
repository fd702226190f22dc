v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=G dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VCAS dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=RTOP dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=BUS dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=VPARK dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=REF_ON dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=PED_ON dir=in}
L 4 -100 -50 -80 -50 {}
T {VDD} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {G} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {VCAS} -75 4 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {RTOP} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {BUS} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {VPARK} 75 -16 0 1 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {REF_ON} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {PED_ON} -75 44 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.3 0.3 {}
