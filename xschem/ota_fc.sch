v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -660 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 -640 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 -620 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -300 -600 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -300 -580 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -300 -560 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -300 -540 0 0 {name=p9 lab=VBNC}
T {INPUT PAIR} -300 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MT L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4 lab=VDD}
T {two p-units, 10 uA} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -150 0 0 {name=M1 L=5 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l5 lab=FL}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l8 lab=TAIL}
T {lvt, 400 um2 for offset} 100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -150 0 0 {name=M2 L=5 W=80 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l9 lab=FR}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l12 lab=TAIL}
T {as M1} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -150 0 0 {name=MT2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l81 lab=TAIL}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l82 lab=VBP}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l84 lab=VDD}
T {second tail unit} 620 -220 0 0 0.2 0.2 {}
T {FOLDING SINKS} -300 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 110 0 0 {name=MNL1 L=16 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 80 0 0 {name=l13 lab=FL}
C {devices/lab_pin.sym} -120 110 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} -80 140 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 110 0 0 {name=l16 lab=VSS}
T {W/L 0.75 at L 16 sinks 5 uA} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 110 0 0 {name=MNL2 L=16 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 80 0 0 {name=l17 lab=FL}
C {devices/lab_pin.sym} 140 110 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 180 140 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 180 110 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 110 0 0 {name=MNR1 L=16 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 80 0 0 {name=l21 lab=FR}
C {devices/lab_pin.sym} 400 110 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 440 140 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 440 110 0 0 {name=l24 lab=VSS}
T {two a side} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 110 0 0 {name=MNR2 L=16 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 80 0 0 {name=l25 lab=FR}
C {devices/lab_pin.sym} 660 110 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 700 140 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 700 110 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 110 0 0 {name=MCL1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 80 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 920 110 0 0 {name=l30 lab=VBNC}
C {devices/lab_pin.sym} 960 140 0 0 {name=l31 lab=FL}
C {devices/lab_pin.sym} 960 110 0 0 {name=l32 lab=VSS}
T {cascodes W4 L2, 8 um2 for offset} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 110 0 0 {name=MCL2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 1180 110 0 0 {name=l34 lab=VBNC}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l35 lab=FL}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 110 0 0 {name=MCR1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 1440 110 0 0 {name=l38 lab=VBNC}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l39 lab=FR}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l40 lab=VSS}
T {cascodes W4 L2, 8 um2 for offset} 1400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 110 0 0 {name=MCR2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1700 110 0 0 {name=l42 lab=VBNC}
C {devices/lab_pin.sym} 1740 140 0 0 {name=l43 lab=FR}
C {devices/lab_pin.sym} 1740 110 0 0 {name=l44 lab=VSS}
T {PMOS LOAD} -300 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 370 0 0 {name=MPL1 L=6 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 400 0 0 {name=l45 lab=YL}
C {devices/lab_pin.sym} -120 370 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} -80 340 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -80 370 0 0 {name=l48 lab=VDD}
T {long for offset, 5.5 uA a side} -160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 370 0 0 {name=MPL2 L=6 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l49 lab=YL}
C {devices/lab_pin.sym} 140 370 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 180 340 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 180 370 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 370 0 0 {name=MPR1 L=6 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 400 0 0 {name=l53 lab=YR}
C {devices/lab_pin.sym} 400 370 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 440 340 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 440 370 0 0 {name=l56 lab=VDD}
T {as MPL} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 370 0 0 {name=MPR2 L=6 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l57 lab=YR}
C {devices/lab_pin.sym} 660 370 0 0 {name=l58 lab=X}
C {devices/lab_pin.sym} 700 340 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 700 370 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 370 0 0 {name=MQL1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 400 0 0 {name=l61 lab=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l62 lab=VBPC}
C {devices/lab_pin.sym} 960 340 0 0 {name=l63 lab=YL}
C {devices/lab_pin.sym} 960 370 0 0 {name=l64 lab=VDD}
T {wide, low VSG at VBPC} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 370 0 0 {name=MQL2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l65 lab=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l66 lab=VBPC}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l67 lab=YL}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 370 0 0 {name=MQR1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l70 lab=VBPC}
C {devices/lab_pin.sym} 1480 340 0 0 {name=l71 lab=YR}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l72 lab=VDD}
T {as MQL} 1400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 370 0 0 {name=MQR2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l74 lab=VBPC}
C {devices/lab_pin.sym} 1740 340 0 0 {name=l75 lab=YR}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l76 lab=VDD}
T {WIRE LOADS} -300 540 0 0 0.4 0.4 {}
C {devices/capa.sym} -100 630 0 0 {name=C1 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} -100 600 0 0 {name=l77 lab=OUT}
C {devices/lab_pin.sym} -100 660 0 0 {name=l78 lab=VSS}
T {wire estimate} -160 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 630 0 0 {name=C2 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 160 600 0 0 {name=l79 lab=X}
C {devices/lab_pin.sym} 160 660 0 0 {name=l80 lab=VSS}
T {wire estimate} 100 560 0 0 0.2 0.2 {}
