v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=G dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCAS dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=RTOP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=BUS dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VPARK dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=IN_ON dir=in}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {G} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VCAS} -75 14 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {RTOP} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {BUS} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VPARK} 75 -6 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {IN_ON} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.3 0.3 {}
