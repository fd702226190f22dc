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
C {devices/ipin.sym} -300 -560 0 0 {name=p8 lab=IN_ON}
T {PASS DEVICE} -300 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MP1 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l1 lab=NP}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l4 lab=VDD}
T {1024 um2 for mirror offset} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -150 0 0 {name=MP2 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l5 lab=NP}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -150 0 0 {name=MP3 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l9 lab=NP}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 -150 0 0 {name=MP4 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l13 lab=NP}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 -150 0 0 {name=MQ1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l17 lab=RTOP}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l18 lab=VCAS}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l19 lab=NP}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l20 lab=VDD}
T {4 x W16 L1 for 35 uA} 880 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MQ2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l21 lab=RTOP}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l22 lab=VCAS}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l23 lab=NP}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -150 0 0 {name=MQ3 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l25 lab=RTOP}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l26 lab=VCAS}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l27 lab=NP}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -150 0 0 {name=MQ4 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l29 lab=RTOP}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l30 lab=VCAS}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l31 lab=NP}
C {devices/lab_pin.sym} 1740 -150 0 0 {name=l32 lab=VDD}
T {COPY} -300 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 110 0 0 {name=MC1 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 140 0 0 {name=l33 lab=NC}
C {devices/lab_pin.sym} -120 110 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} -80 80 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -80 110 0 0 {name=l36 lab=VDD}
T {matches the pass device} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 110 0 0 {name=MC2 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=l37 lab=NC}
C {devices/lab_pin.sym} 140 110 0 0 {name=l38 lab=G}
C {devices/lab_pin.sym} 180 80 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 180 110 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 110 0 0 {name=MC3 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 140 0 0 {name=l41 lab=NC}
C {devices/lab_pin.sym} 400 110 0 0 {name=l42 lab=G}
C {devices/lab_pin.sym} 440 80 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 440 110 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 110 0 0 {name=MC4 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 140 0 0 {name=l45 lab=NC}
C {devices/lab_pin.sym} 660 110 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 700 80 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 700 110 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 110 0 0 {name=MK1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 140 0 0 {name=l49 lab=CO}
C {devices/lab_pin.sym} 920 110 0 0 {name=l50 lab=VCAS}
C {devices/lab_pin.sym} 960 80 0 0 {name=l51 lab=NC}
C {devices/lab_pin.sym} 960 110 0 0 {name=l52 lab=VDD}
T {as MQ} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 110 0 0 {name=MK2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l53 lab=CO}
C {devices/lab_pin.sym} 1180 110 0 0 {name=l54 lab=VCAS}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l55 lab=NC}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 110 0 0 {name=MK3 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l57 lab=CO}
C {devices/lab_pin.sym} 1440 110 0 0 {name=l58 lab=VCAS}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l59 lab=NC}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 110 0 0 {name=MK4 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 140 0 0 {name=l61 lab=CO}
C {devices/lab_pin.sym} 1700 110 0 0 {name=l62 lab=VCAS}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l63 lab=NC}
C {devices/lab_pin.sym} 1740 110 0 0 {name=l64 lab=VDD}
T {STEERING} -300 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 370 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 400 0 0 {name=l65 lab=IN_OFF}
C {devices/lab_pin.sym} -120 370 0 0 {name=l66 lab=IN_ON}
C {devices/lab_pin.sym} -80 340 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -80 370 0 0 {name=l68 lab=VDD}
T {complement, standard size} -160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 370 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 340 0 0 {name=l69 lab=IN_OFF}
C {devices/lab_pin.sym} 140 370 0 0 {name=l70 lab=IN_ON}
C {devices/lab_pin.sym} 180 400 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 180 370 0 0 {name=l72 lab=VSS}
T {minimum} 100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 370 0 0 {name=MNS2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 340 0 0 {name=l73 lab=CO}
C {devices/lab_pin.sym} 400 370 0 0 {name=l74 lab=IN_ON}
C {devices/lab_pin.sym} 440 400 0 0 {name=l75 lab=BUS}
C {devices/lab_pin.sym} 440 370 0 0 {name=l76 lab=VSS}
T {to BUS, small drop} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 370 0 0 {name=MPS2 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 400 0 0 {name=l77 lab=CO}
C {devices/lab_pin.sym} 660 370 0 0 {name=l78 lab=IN_OFF}
C {devices/lab_pin.sym} 700 340 0 0 {name=l79 lab=BUS}
C {devices/lab_pin.sym} 700 370 0 0 {name=l80 lab=VDD}
T {lvt, conducts at 1.2 V} 620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 370 0 0 {name=MNS3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 340 0 0 {name=l81 lab=CO}
C {devices/lab_pin.sym} 920 370 0 0 {name=l82 lab=IN_OFF}
C {devices/lab_pin.sym} 960 400 0 0 {name=l83 lab=VPARK}
C {devices/lab_pin.sym} 960 370 0 0 {name=l84 lab=VSS}
T {to VPARK, small drop} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 370 0 0 {name=MPS3 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l85 lab=CO}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l86 lab=IN_ON}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l87 lab=VPARK}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l88 lab=VDD}
T {lvt, conducts at 1.2 V} 1140 300 0 0 0.2 0.2 {}
T {COMPENSATION} -300 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 630 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 600 0 0 {name=l89 lab=G}
C {devices/lab_pin.sym} -100 660 0 0 {name=l90 lab=VDD}
T {slows the loop at high current} -160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 630 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 600 0 0 {name=l91 lab=G}
C {devices/lab_pin.sym} 160 660 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 630 0 0 {name=C6 model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 600 0 0 {name=l99 lab=G}
C {devices/lab_pin.sym} 420 660 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 630 0 0 {name=C7 model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=l101 lab=G}
C {devices/lab_pin.sym} 680 660 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 630 0 0 {name=C8 model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 600 0 0 {name=l103 lab=G}
C {devices/lab_pin.sym} 940 660 0 0 {name=l104 lab=VDD}
T {keeps the margin with the larger OTA pair} 360 560 0 0 0.2 0.2 {}
T {WIRE LOADS} -300 800 0 0 0.4 0.4 {}
C {devices/capa.sym} -100 890 0 0 {name=C1 value=50f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} -100 860 0 0 {name=l93 lab=G}
C {devices/lab_pin.sym} -100 920 0 0 {name=l94 lab=VSS}
T {wire estimate} -160 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 890 0 0 {name=C2 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 160 860 0 0 {name=l95 lab=RTOP}
C {devices/lab_pin.sym} 160 920 0 0 {name=l96 lab=VSS}
T {wire estimate} 100 820 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 890 0 0 {name=C3 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 420 860 0 0 {name=l97 lab=CO}
C {devices/lab_pin.sym} 420 920 0 0 {name=l98 lab=VSS}
T {wire estimate} 360 820 0 0 0.2 0.2 {}
