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
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l28 lab=P1}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1740 -150 0 0 {name=l31 lab=VDD}
T {p-unit, 5 uA} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -150 0 0 {name=MP1C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l32 lab=VBN}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l33 lab=VBPC}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l34 lab=P1}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l35 lab=VDD}
T {p-unit cascode} 1920 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -150 0 0 {name=MP2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l36 lab=P2}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=l39 lab=VDD}
T {p-unit, diode side} 2180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MP2C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l40 lab=VBP}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l41 lab=VBPC}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l42 lab=P2}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l43 lab=VDD}
T {p-unit cascode} 2440 -220 0 0 0.2 0.2 {}
T {CASCODE BIASES} -300 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 110 0 0 {name=MP3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 140 0 0 {name=l44 lab=VBNC}
C {devices/lab_pin.sym} -120 110 0 0 {name=l45 lab=VBP}
C {devices/lab_pin.sym} -80 80 0 0 {name=l46 lab=VDD}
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
C {sky130_fd_pr/nfet_01v8.sym} 420 110 0 0 {name=MN4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 80 0 0 {name=l52 lab=VBPC}
C {devices/lab_pin.sym} 400 110 0 0 {name=l53 lab=VBN}
C {devices/lab_pin.sym} 440 140 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 440 110 0 0 {name=l55 lab=VSS}
T {n-unit} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 110 0 0 {name=MP4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 140 0 0 {name=l56 lab=VBPC}
C {devices/lab_pin.sym} 660 110 0 0 {name=l57 lab=VBPC}
C {devices/lab_pin.sym} 700 80 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 700 110 0 0 {name=l59 lab=VDD}
T {VSG of W16 L1 plus 0.35 V} 620 40 0 0 0.2 0.2 {}
T {START-UP} -300 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 370 0 0 {name=MP5 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 400 0 0 {name=l60 lab=SU}
C {devices/lab_pin.sym} -120 370 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} -80 340 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} -80 370 0 0 {name=l63 lab=VDD}
T {long L, pull-up under 0.3 uA} -160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 370 0 0 {name=MN5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 340 0 0 {name=l64 lab=SU}
C {devices/lab_pin.sym} 140 370 0 0 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 180 400 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 180 370 0 0 {name=l67 lab=VSS}
T {n-unit, holds SU low} 100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 370 0 0 {name=MN6 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 340 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 400 370 0 0 {name=l69 lab=SU}
C {devices/lab_pin.sym} 440 400 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 440 370 0 0 {name=l71 lab=VSS}
T {lifts VBN out of zero current} 360 300 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 540 0 0 0.4 0.4 {}
C {devices/capa.sym} -100 630 0 0 {name=C1 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} -100 600 0 0 {name=l72 lab=VBN}
C {devices/lab_pin.sym} -100 660 0 0 {name=l73 lab=VSS}
T {wire estimate} -160 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 630 0 0 {name=C2 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 160 600 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 160 660 0 0 {name=l75 lab=VSS}
T {wire estimate} 100 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 630 0 0 {name=C3 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 420 600 0 0 {name=l76 lab=VBNC}
C {devices/lab_pin.sym} 420 660 0 0 {name=l77 lab=VSS}
T {wire estimate} 360 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 630 0 0 {name=C4 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 680 600 0 0 {name=l78 lab=VBPC}
C {devices/lab_pin.sym} 680 660 0 0 {name=l79 lab=VSS}
T {wire estimate} 620 560 0 0 0.2 0.2 {}
