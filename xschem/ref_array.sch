v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -680 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -660 0 0 {name=p3 lab=G}
C {devices/ipin.sym} -300 -640 0 0 {name=p4 lab=VCAS}
C {devices/opin.sym} -300 -620 0 0 {name=p5 lab=RTOP}
C {devices/opin.sym} -300 -600 0 0 {name=p6 lab=BUS}
C {devices/opin.sym} -300 -580 0 0 {name=p7 lab=VPARK}
C {devices/ipin.sym} -300 -560 0 0 {name=p8 lab=REF_ON}
C {devices/ipin.sym} -300 -540 0 0 {name=p9 lab=PED_ON}
T {PASS UNITS} -300 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MP1 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l1 lab=SP1}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4 lab=VDD}
T {ref unit, L 8 sets the pedestal match} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -150 0 0 {name=MP2 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l5 lab=SP2}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -150 0 0 {name=MP3 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l9 lab=SP3}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 -150 0 0 {name=MP4 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l13 lab=SP4}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 -150 0 0 {name=MP5 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l17 lab=SP5}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MP6 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l21 lab=SP6}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -150 0 0 {name=MP7 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l25 lab=SP7}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l26 lab=G}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -150 0 0 {name=MP8 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l29 lab=SP8}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1740 -150 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -150 0 0 {name=MQ1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l33 lab=RTOP}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l34 lab=VCAS}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l35 lab=SP1}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=l36 lab=VDD}
T {cascode} 1920 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -150 0 0 {name=MQ2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l37 lab=RTOP}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l38 lab=VCAS}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l39 lab=SP2}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MQ3 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -120 0 0 {name=l41 lab=RTOP}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l42 lab=VCAS}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l43 lab=SP3}
C {devices/lab_pin.sym} 2520 -150 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -150 0 0 {name=MQ4 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -120 0 0 {name=l45 lab=RTOP}
C {devices/lab_pin.sym} 2740 -150 0 0 {name=l46 lab=VCAS}
C {devices/lab_pin.sym} 2780 -180 0 0 {name=l47 lab=SP4}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -150 0 0 {name=MQ5 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -120 0 0 {name=l49 lab=RTOP}
C {devices/lab_pin.sym} 3000 -150 0 0 {name=l50 lab=VCAS}
C {devices/lab_pin.sym} 3040 -180 0 0 {name=l51 lab=SP5}
C {devices/lab_pin.sym} 3040 -150 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -150 0 0 {name=MQ6 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -120 0 0 {name=l53 lab=RTOP}
C {devices/lab_pin.sym} 3260 -150 0 0 {name=l54 lab=VCAS}
C {devices/lab_pin.sym} 3300 -180 0 0 {name=l55 lab=SP6}
C {devices/lab_pin.sym} 3300 -150 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -150 0 0 {name=MQ7 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3560 -120 0 0 {name=l57 lab=RTOP}
C {devices/lab_pin.sym} 3520 -150 0 0 {name=l58 lab=VCAS}
C {devices/lab_pin.sym} 3560 -180 0 0 {name=l59 lab=SP7}
C {devices/lab_pin.sym} 3560 -150 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -150 0 0 {name=MQ8 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -120 0 0 {name=l61 lab=RTOP}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=l62 lab=VCAS}
C {devices/lab_pin.sym} 3820 -180 0 0 {name=l63 lab=SP8}
C {devices/lab_pin.sym} 3820 -150 0 0 {name=l64 lab=VDD}
T {REFERENCE COPY} -300 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 110 0 0 {name=MR1 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 140 0 0 {name=l65 lab=SR1}
C {devices/lab_pin.sym} -120 110 0 0 {name=l66 lab=G}
C {devices/lab_pin.sym} -80 80 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -80 110 0 0 {name=l68 lab=VDD}
T {I_ref copy, 8 units} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 110 0 0 {name=MR2 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=l69 lab=SR2}
C {devices/lab_pin.sym} 140 110 0 0 {name=l70 lab=G}
C {devices/lab_pin.sym} 180 80 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 180 110 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 110 0 0 {name=MR3 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 140 0 0 {name=l73 lab=SR3}
C {devices/lab_pin.sym} 400 110 0 0 {name=l74 lab=G}
C {devices/lab_pin.sym} 440 80 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 440 110 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 110 0 0 {name=MR4 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 140 0 0 {name=l77 lab=SR4}
C {devices/lab_pin.sym} 660 110 0 0 {name=l78 lab=G}
C {devices/lab_pin.sym} 700 80 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 700 110 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 110 0 0 {name=MR5 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 140 0 0 {name=l81 lab=SR5}
C {devices/lab_pin.sym} 920 110 0 0 {name=l82 lab=G}
C {devices/lab_pin.sym} 960 80 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 960 110 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 110 0 0 {name=MR6 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l85 lab=SR6}
C {devices/lab_pin.sym} 1180 110 0 0 {name=l86 lab=G}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 110 0 0 {name=MR7 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l89 lab=SR7}
C {devices/lab_pin.sym} 1440 110 0 0 {name=l90 lab=G}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 110 0 0 {name=MR8 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 140 0 0 {name=l93 lab=SR8}
C {devices/lab_pin.sym} 1700 110 0 0 {name=l94 lab=G}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1740 110 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1980 110 0 0 {name=MS1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l97 lab=RO}
C {devices/lab_pin.sym} 1960 110 0 0 {name=l98 lab=VCAS}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l99 lab=SR1}
C {devices/lab_pin.sym} 2000 110 0 0 {name=l100 lab=VDD}
T {cascode} 1920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 110 0 0 {name=MS2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 140 0 0 {name=l101 lab=RO}
C {devices/lab_pin.sym} 2220 110 0 0 {name=l102 lab=VCAS}
C {devices/lab_pin.sym} 2260 80 0 0 {name=l103 lab=SR2}
C {devices/lab_pin.sym} 2260 110 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 110 0 0 {name=MS3 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 140 0 0 {name=l105 lab=RO}
C {devices/lab_pin.sym} 2480 110 0 0 {name=l106 lab=VCAS}
C {devices/lab_pin.sym} 2520 80 0 0 {name=l107 lab=SR3}
C {devices/lab_pin.sym} 2520 110 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2760 110 0 0 {name=MS4 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l109 lab=RO}
C {devices/lab_pin.sym} 2740 110 0 0 {name=l110 lab=VCAS}
C {devices/lab_pin.sym} 2780 80 0 0 {name=l111 lab=SR4}
C {devices/lab_pin.sym} 2780 110 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3020 110 0 0 {name=MS5 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3040 140 0 0 {name=l113 lab=RO}
C {devices/lab_pin.sym} 3000 110 0 0 {name=l114 lab=VCAS}
C {devices/lab_pin.sym} 3040 80 0 0 {name=l115 lab=SR5}
C {devices/lab_pin.sym} 3040 110 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3280 110 0 0 {name=MS6 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 140 0 0 {name=l117 lab=RO}
C {devices/lab_pin.sym} 3260 110 0 0 {name=l118 lab=VCAS}
C {devices/lab_pin.sym} 3300 80 0 0 {name=l119 lab=SR6}
C {devices/lab_pin.sym} 3300 110 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3540 110 0 0 {name=MS7 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3560 140 0 0 {name=l121 lab=RO}
C {devices/lab_pin.sym} 3520 110 0 0 {name=l122 lab=VCAS}
C {devices/lab_pin.sym} 3560 80 0 0 {name=l123 lab=SR7}
C {devices/lab_pin.sym} 3560 110 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 110 0 0 {name=MS8 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 140 0 0 {name=l125 lab=RO}
C {devices/lab_pin.sym} 3780 110 0 0 {name=l126 lab=VCAS}
C {devices/lab_pin.sym} 3820 80 0 0 {name=l127 lab=SR8}
C {devices/lab_pin.sym} 3820 110 0 0 {name=l128 lab=VDD}
T {PEDESTAL} -300 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 370 0 0 {name=MD1 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 400 0 0 {name=l129 lab=SD}
C {devices/lab_pin.sym} -120 370 0 0 {name=l130 lab=G}
C {devices/lab_pin.sym} -80 340 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} -80 370 0 0 {name=l132 lab=VDD}
T {one unit, I_ref/8} -160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 370 0 0 {name=MD2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l133 lab=DO}
C {devices/lab_pin.sym} 140 370 0 0 {name=l134 lab=VCAS}
C {devices/lab_pin.sym} 180 340 0 0 {name=l135 lab=SD}
C {devices/lab_pin.sym} 180 370 0 0 {name=l136 lab=VDD}
T {cascode} 100 300 0 0 0.2 0.2 {}
T {DUMMIES} -300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 630 0 0 {name=MX1 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 660 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} -120 630 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} -80 600 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} -80 630 0 0 {name=l140 lab=VDD}
T {array ends} -160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 630 0 0 {name=MX2 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 660 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 140 630 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 180 630 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 630 0 0 {name=MY1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 660 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 400 630 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 440 600 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 440 630 0 0 {name=l148 lab=VDD}
T {cascode row ends} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 630 0 0 {name=MY2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 660 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 660 630 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 700 600 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 700 630 0 0 {name=l152 lab=VDD}
T {STEERING} -300 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 890 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 920 0 0 {name=l153 lab=REF_OFF}
C {devices/lab_pin.sym} -120 890 0 0 {name=l154 lab=REF_ON}
C {devices/lab_pin.sym} -80 860 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} -80 890 0 0 {name=l156 lab=VDD}
T {complement, standard size} -160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 890 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 860 0 0 {name=l157 lab=REF_OFF}
C {devices/lab_pin.sym} 140 890 0 0 {name=l158 lab=REF_ON}
C {devices/lab_pin.sym} 180 920 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 180 890 0 0 {name=l160 lab=VSS}
T {minimum} 100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 890 0 0 {name=MNS2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 860 0 0 {name=l161 lab=RO}
C {devices/lab_pin.sym} 400 890 0 0 {name=l162 lab=REF_ON}
C {devices/lab_pin.sym} 440 920 0 0 {name=l163 lab=BUS}
C {devices/lab_pin.sym} 440 890 0 0 {name=l164 lab=VSS}
T {reference to BUS, small drop} 360 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 890 0 0 {name=MPS2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 920 0 0 {name=l165 lab=RO}
C {devices/lab_pin.sym} 660 890 0 0 {name=l166 lab=REF_OFF}
C {devices/lab_pin.sym} 700 860 0 0 {name=l167 lab=BUS}
C {devices/lab_pin.sym} 700 890 0 0 {name=l168 lab=VDD}
T {lvt, conducts at 1.2 V} 620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 890 0 0 {name=MNS3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 860 0 0 {name=l169 lab=RO}
C {devices/lab_pin.sym} 920 890 0 0 {name=l170 lab=REF_OFF}
C {devices/lab_pin.sym} 960 920 0 0 {name=l171 lab=VPARK}
C {devices/lab_pin.sym} 960 890 0 0 {name=l172 lab=VSS}
T {reference to VPARK, small drop} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 890 0 0 {name=MPS3 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l173 lab=RO}
C {devices/lab_pin.sym} 1180 890 0 0 {name=l174 lab=REF_ON}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l175 lab=VPARK}
C {devices/lab_pin.sym} 1220 890 0 0 {name=l176 lab=VDD}
T {lvt, conducts at 1.2 V} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 890 0 0 {name=MPI4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l177 lab=PED_OFF}
C {devices/lab_pin.sym} 1440 890 0 0 {name=l178 lab=PED_ON}
C {devices/lab_pin.sym} 1480 860 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1480 890 0 0 {name=l180 lab=VDD}
T {complement, standard size} 1400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 890 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l181 lab=PED_OFF}
C {devices/lab_pin.sym} 1700 890 0 0 {name=l182 lab=PED_ON}
C {devices/lab_pin.sym} 1740 920 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1740 890 0 0 {name=l184 lab=VSS}
T {minimum} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 890 0 0 {name=MNS5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 860 0 0 {name=l185 lab=DO}
C {devices/lab_pin.sym} 1960 890 0 0 {name=l186 lab=PED_ON}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l187 lab=BUS}
C {devices/lab_pin.sym} 2000 890 0 0 {name=l188 lab=VSS}
T {pedestal to BUS, small drop} 1920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 890 0 0 {name=MPS5 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 920 0 0 {name=l189 lab=DO}
C {devices/lab_pin.sym} 2220 890 0 0 {name=l190 lab=PED_OFF}
C {devices/lab_pin.sym} 2260 860 0 0 {name=l191 lab=BUS}
C {devices/lab_pin.sym} 2260 890 0 0 {name=l192 lab=VDD}
T {lvt, conducts at 1.2 V} 2180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 890 0 0 {name=MNS6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 860 0 0 {name=l193 lab=DO}
C {devices/lab_pin.sym} 2480 890 0 0 {name=l194 lab=PED_OFF}
C {devices/lab_pin.sym} 2520 920 0 0 {name=l195 lab=VPARK}
C {devices/lab_pin.sym} 2520 890 0 0 {name=l196 lab=VSS}
T {pedestal to VPARK, small drop} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 890 0 0 {name=MPS6 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 920 0 0 {name=l197 lab=DO}
C {devices/lab_pin.sym} 2740 890 0 0 {name=l198 lab=PED_ON}
C {devices/lab_pin.sym} 2780 860 0 0 {name=l199 lab=VPARK}
C {devices/lab_pin.sym} 2780 890 0 0 {name=l200 lab=VDD}
T {lvt, conducts at 1.2 V} 2700 820 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 1060 0 0 0.4 0.4 {}
C {devices/capa.sym} -100 1150 0 0 {name=C1 value=100f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} -100 1120 0 0 {name=l201 lab=G}
C {devices/lab_pin.sym} -100 1180 0 0 {name=l202 lab=VSS}
T {wire estimate} -160 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 1150 0 0 {name=C2 value=60f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 160 1120 0 0 {name=l203 lab=VCAS}
C {devices/lab_pin.sym} 160 1180 0 0 {name=l204 lab=VSS}
T {wire estimate} 100 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1150 0 0 {name=C3 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l205 lab=RTOP}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l206 lab=VSS}
T {wire estimate} 360 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 1150 0 0 {name=C4 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l207 lab=RO}
C {devices/lab_pin.sym} 680 1180 0 0 {name=l208 lab=VSS}
T {wire estimate} 620 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 1150 0 0 {name=C5 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l209 lab=DO}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l210 lab=VSS}
T {wire estimate} 880 1080 0 0 0.2 0.2 {}
