v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBPL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {n-unit, 5 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MB1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 lab=VBPL}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=VBPL}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {p-unit diode} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MB2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=VG}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=VBPL}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {half p-unit, 2.5 uA} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MRF L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=VG}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=VG}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=VR}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {follower replica, L=0.5} 720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MRD L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VR}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=VR}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {diode replica, sets VPARK} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MF1 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=VG}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=VPARK}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
T {sources up to 40 uA} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MF2 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=VG}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=VPARK}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MF3 L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=VG}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=VPARK}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MD1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=VPARK}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=VPARK}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
T {sink 120 uA under 1.1 V} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MD2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l37 lab=VPARK}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=VPARK}
C {devices/lab_pin.sym} 280 290 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 280 260 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MD3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=VPARK}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=VPARK}
C {devices/lab_pin.sym} 540 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MD4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l45 lab=VPARK}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=VPARK}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 1040 260 0 0 {name=CP value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l49 lab=VPARK}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l50 lab=VSS}
T {wire load} 980 310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=VPARK}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=VBN}
