v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -680 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -660 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -300 -640 0 0 {name=p4 lab=VBPC}
C {devices/opin.sym} -300 -620 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -300 -600 0 0 {name=p6 lab=VBNC}
T {CONSTANT-GM CORE} -300 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=MN1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4 lab=VSS}
T {n-unit, 5 uA} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -150 0 0 {name=MN1C L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l6 lab=VBNC}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l7 lab=N1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l8 lab=VSS}
T {cascode as in use} 100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -150 0 0 {name=MN2A L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l11 lab=NR}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l12 lab=VSS}
T {four n-units, K = 4} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -150 0 0 {name=MN2B L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l15 lab=NR}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -150 0 0 {name=MN2C L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l19 lab=NR}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MN2D L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l23 lab=NR}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 -150 0 0 {name=R1 W=1 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -180 0 0 {name=l25 lab=NR}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l27 lab=VSS}
T {about 19.6 kOhm sets 5 uA} 1400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -150 0 0 {name=MP1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l30 lab=P1}
C {devices/lab_pin.sym} 1740 -150 0 0 {name=l31 lab=VDD}
T {p-unit, 5 uA} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -150 0 0 {name=MP1C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l32 lab=P1}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l33 lab=REPLICA}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l35 lab=VDD}
T {p-unit cascode} 1920 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -150 0 0 {name=MP2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l38 lab=P2}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=l39 lab=VDD}
T {p-unit, diode side} 2180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MP2C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l40 lab=P2}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l41 lab=REPLICA}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l43 lab=VDD}
T {p-unit cascode} 2440 -220 0 0 0.2 0.2 {}
T {CASCODE BIASES} -300 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 110 0 0 {name=MP3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 80 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} -120 110 0 0 {name=l45 lab=VBP}
C {devices/lab_pin.sym} -80 140 0 0 {name=l46 lab=VBNC}
C {devices/lab_pin.sym} -80 110 0 0 {name=l47 lab=VDD}
T {p-unit} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 110 0 0 {name=MN3 L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 80 0 0 {name=l48 lab=VBNC}
C {devices/lab_pin.sym} 140 110 0 0 {name=l49 lab=VBNC}
C {devices/lab_pin.sym} 180 140 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 180 110 0 0 {name=l51 lab=VSS}
T {VGS of W2 L1 plus 0.2 V} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 110 0 0 {name=MN4A L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 80 0 0 {name=l52 lab=REPLICA}
C {devices/lab_pin.sym} 400 110 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 440 140 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 440 110 0 0 {name=l55 lab=VSS}
T {two n-units} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 110 0 0 {name=MN4B L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 80 0 0 {name=l56 lab=REPLICA}
C {devices/lab_pin.sym} 660 110 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 700 140 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 700 110 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 110 0 0 {name=MP4 L=4 W=4.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 80 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 920 110 0 0 {name=l61 lab=REPLICA}
C {devices/lab_pin.sym} 960 140 0 0 {name=l62 lab=REPLICA}
C {devices/lab_pin.sym} 960 110 0 0 {name=l63 lab=VDD}
T {level of VBPC, as the first bias} 880 40 0 0 0.2 0.2 {}
T {CASCODE LINE DRIVER} -300 280 0 0 0.4 0.4 {}
T {The followers copy REPLICA onto VBPC and the shunts close the loop, so the line stays stiff under 10 pF of cascode gates.} -300 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MP6 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} -120 400 0 0 {name=l65 lab=VBP}
C {devices/lab_pin.sym} -80 430 0 0 {name=l66 lab=P6}
C {devices/lab_pin.sym} -80 400 0 0 {name=l67 lab=VDD}
T {p-unit} -160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MP6C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 370 0 0 {name=l68 lab=P6}
C {devices/lab_pin.sym} 140 400 0 0 {name=l69 lab=REPLICA}
C {devices/lab_pin.sym} 180 430 0 0 {name=l70 lab=FOLLOW}
C {devices/lab_pin.sym} 180 400 0 0 {name=l71 lab=VDD}
T {off while REPLICA is high} 100 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MN7A L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 0 {name=l72 lab=FOLLOW}
C {devices/lab_pin.sym} 400 400 0 0 {name=l73 lab=FOLLOW}
C {devices/lab_pin.sym} 440 430 0 0 {name=l74 lab=REPLICA}
C {devices/lab_pin.sym} 440 400 0 0 {name=l75 lab=VSS}
T {five follower units, 5 uA} 360 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MN7B L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l76 lab=FOLLOW}
C {devices/lab_pin.sym} 660 400 0 0 {name=l77 lab=FOLLOW}
C {devices/lab_pin.sym} 700 430 0 0 {name=l78 lab=REPLICA}
C {devices/lab_pin.sym} 700 400 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MN7C L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l80 lab=FOLLOW}
C {devices/lab_pin.sym} 920 400 0 0 {name=l81 lab=FOLLOW}
C {devices/lab_pin.sym} 960 430 0 0 {name=l82 lab=REPLICA}
C {devices/lab_pin.sym} 960 400 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN7D L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l84 lab=FOLLOW}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l85 lab=FOLLOW}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l86 lab=REPLICA}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 400 0 0 {name=MN7E L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l88 lab=FOLLOW}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l89 lab=FOLLOW}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l90 lab=REPLICA}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 560 0 0 {name=MP7 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 530 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} -120 560 0 0 {name=l93 lab=VBP}
C {devices/lab_pin.sym} -80 590 0 0 {name=l94 lab=P7}
C {devices/lab_pin.sym} -80 560 0 0 {name=l95 lab=VDD}
T {p-unit} -160 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 560 0 0 {name=MP7C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 530 0 0 {name=l96 lab=P7}
C {devices/lab_pin.sym} 140 560 0 0 {name=l97 lab=REPLICA}
C {devices/lab_pin.sym} 180 590 0 0 {name=l98 lab=SHUNT}
C {devices/lab_pin.sym} 180 560 0 0 {name=l99 lab=VDD}
T {p-unit cascode} 100 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 560 0 0 {name=MN8A L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 530 0 0 {name=l100 lab=SHUNT}
C {devices/lab_pin.sym} 400 560 0 0 {name=l101 lab=FOLLOW}
C {devices/lab_pin.sym} 440 590 0 0 {name=l102 lab=VBPC}
C {devices/lab_pin.sym} 440 560 0 0 {name=l103 lab=VSS}
T {four follower units, 4 uA} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 560 0 0 {name=MN8B L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 530 0 0 {name=l104 lab=SHUNT}
C {devices/lab_pin.sym} 660 560 0 0 {name=l105 lab=FOLLOW}
C {devices/lab_pin.sym} 700 590 0 0 {name=l106 lab=VBPC}
C {devices/lab_pin.sym} 700 560 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 560 0 0 {name=MN8C L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 530 0 0 {name=l108 lab=SHUNT}
C {devices/lab_pin.sym} 920 560 0 0 {name=l109 lab=FOLLOW}
C {devices/lab_pin.sym} 960 590 0 0 {name=l110 lab=VBPC}
C {devices/lab_pin.sym} 960 560 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MN8D L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l112 lab=SHUNT}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l113 lab=FOLLOW}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l114 lab=VBPC}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 720 0 0 {name=MN9 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 690 0 0 {name=l116 lab=SHUNT}
C {devices/lab_pin.sym} -120 720 0 0 {name=l117 lab=SHUNT}
C {devices/lab_pin.sym} -80 750 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} -80 720 0 0 {name=l119 lab=VSS}
T {1 uA} -160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 720 0 0 {name=MN10A L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 690 0 0 {name=l120 lab=VBPC}
C {devices/lab_pin.sym} 140 720 0 0 {name=l121 lab=SHUNT}
C {devices/lab_pin.sym} 180 750 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 180 720 0 0 {name=l123 lab=VSS}
T {four shunt units, 4 uA} 100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=MN10B L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 0 {name=l124 lab=VBPC}
C {devices/lab_pin.sym} 400 720 0 0 {name=l125 lab=SHUNT}
C {devices/lab_pin.sym} 440 750 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 440 720 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 720 0 0 {name=MN10C L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 690 0 0 {name=l128 lab=VBPC}
C {devices/lab_pin.sym} 660 720 0 0 {name=l129 lab=SHUNT}
C {devices/lab_pin.sym} 700 750 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 700 720 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 720 0 0 {name=MN10D L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 0 {name=l132 lab=VBPC}
C {devices/lab_pin.sym} 920 720 0 0 {name=l133 lab=SHUNT}
C {devices/lab_pin.sym} 960 750 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 960 720 0 0 {name=l135 lab=VSS}
T {START-UP} -300 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 970 0 0 {name=MP5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 940 0 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} -120 970 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l138 lab=SU}
C {devices/lab_pin.sym} -80 970 0 0 {name=l139 lab=VDD}
T {long L, pull-up under 0.3 uA} -160 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 970 0 0 {name=MN5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 940 0 0 {name=l140 lab=SU}
C {devices/lab_pin.sym} 140 970 0 0 {name=l141 lab=VBN}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 180 970 0 0 {name=l143 lab=VSS}
T {n-unit, holds SU low} 100 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 970 0 0 {name=MN6 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 940 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 400 970 0 0 {name=l145 lab=SU}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l146 lab=VBN}
C {devices/lab_pin.sym} 440 970 0 0 {name=l147 lab=VSS}
T {lifts VBN out of zero current} 360 900 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 1140 0 0 0.4 0.4 {}
C {devices/capa.sym} -100 1230 0 0 {name=C1 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l148 lab=VBN}
C {devices/lab_pin.sym} -100 1260 0 0 {name=l149 lab=VSS}
T {wire estimate} -160 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 1230 0 0 {name=C2 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l150 lab=VBP}
C {devices/lab_pin.sym} 160 1260 0 0 {name=l151 lab=VSS}
T {wire estimate} 100 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1230 0 0 {name=C3 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l152 lab=VBNC}
C {devices/lab_pin.sym} 420 1260 0 0 {name=l153 lab=VSS}
T {wire estimate} 360 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1230 0 0 {name=C4 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l154 lab=VBPC}
C {devices/lab_pin.sym} 680 1260 0 0 {name=l155 lab=VSS}
T {wire estimate} 620 1160 0 0 0.2 0.2 {}
T {LINE DECOUPLING} -300 1340 0 0 0.4 0.4 {}
T {Holds VBPC at the sampling loop's crossover (about 20 MHz). Without it the bus steps move the on-bus cascode gates and H's sample in P4 rings past the sample instant.} -300 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1460 0 0 {name=MC1 L=17 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1430 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} -120 1460 0 0 {name=l157 lab=VBPC}
C {devices/lab_pin.sym} -80 1490 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} -80 1460 0 0 {name=l159 lab=VDD}
T {MOS capacitor, 1.2 pF at ss_cold} -160 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1460 0 0 {name=MC2 L=17 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1430 0 0 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 140 1460 0 0 {name=l161 lab=VBPC}
C {devices/lab_pin.sym} 180 1490 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 180 1460 0 0 {name=l163 lab=VDD}
T {MOS capacitor, 1.2 pF at ss_cold} 100 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1460 0 0 {name=MC3 L=17 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1430 0 0 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 400 1460 0 0 {name=l165 lab=VBPC}
C {devices/lab_pin.sym} 440 1490 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 440 1460 0 0 {name=l167 lab=VDD}
T {MOS capacitor, 1.2 pF at ss_cold} 360 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1460 0 0 {name=MC4 L=17 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 660 1460 0 0 {name=l169 lab=VBPC}
C {devices/lab_pin.sym} 700 1490 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 700 1460 0 0 {name=l171 lab=VDD}
T {MOS capacitor, 1.2 pF at ss_cold} 620 1400 0 0 0.2 0.2 {}
