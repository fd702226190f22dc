v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=BUS}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VPARK}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=ON}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=SMP}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=VGR}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=VCR}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=VBN}
T {BIAS J, 12 REF UNITS} 0 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MJ1 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l1 lab=JU1}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l3 lab=VGR}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDD}
T {ref unit, as in ref_array} 90 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MJC1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l5 lab=IO}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l6 lab=JU1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l7 lab=VCR}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l8 lab=VDD}
T {unit cascode} 90 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -700 0 0 {name=MJ2 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -670 0 1 {name=l9 lab=JU2}
C {devices/lab_pin.sym} 180 -730 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 140 -700 0 0 {name=l11 lab=VGR}
C {devices/lab_pin.sym} 180 -700 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -600 0 0 {name=MJC2 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l13 lab=IO}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l14 lab=JU2}
C {devices/lab_pin.sym} 140 -600 0 0 {name=l15 lab=VCR}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -700 0 0 {name=MJ3 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -670 0 1 {name=l17 lab=JU3}
C {devices/lab_pin.sym} 340 -730 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 300 -700 0 0 {name=l19 lab=VGR}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 0 {name=MJC3 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -570 0 1 {name=l21 lab=IO}
C {devices/lab_pin.sym} 340 -630 0 1 {name=l22 lab=JU3}
C {devices/lab_pin.sym} 300 -600 0 0 {name=l23 lab=VCR}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -700 0 0 {name=MJ4 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l25 lab=JU4}
C {devices/lab_pin.sym} 500 -730 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 460 -700 0 0 {name=l27 lab=VGR}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -600 0 0 {name=MJC4 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -570 0 1 {name=l29 lab=IO}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l30 lab=JU4}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l31 lab=VCR}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -700 0 0 {name=MJ5 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -670 0 1 {name=l33 lab=JU5}
C {devices/lab_pin.sym} 660 -730 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l35 lab=VGR}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MJC5 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -570 0 1 {name=l37 lab=IO}
C {devices/lab_pin.sym} 660 -630 0 1 {name=l38 lab=JU5}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l39 lab=VCR}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MJ6 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l41 lab=JU6}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l43 lab=VGR}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MJC6 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l45 lab=IO}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l46 lab=JU6}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l47 lab=VCR}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -700 0 0 {name=MJ7 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -670 0 1 {name=l49 lab=JU7}
C {devices/lab_pin.sym} 980 -730 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 940 -700 0 0 {name=l51 lab=VGR}
C {devices/lab_pin.sym} 980 -700 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -600 0 0 {name=MJC7 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l53 lab=IO}
C {devices/lab_pin.sym} 980 -630 0 1 {name=l54 lab=JU7}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l55 lab=VCR}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -700 0 0 {name=MJ8 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -670 0 1 {name=l57 lab=JU8}
C {devices/lab_pin.sym} 1140 -730 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=l59 lab=VGR}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 0 {name=MJC8 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l61 lab=IO}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l62 lab=JU8}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l63 lab=VCR}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -700 0 0 {name=MJ9 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -670 0 1 {name=l65 lab=JU9}
C {devices/lab_pin.sym} 1300 -730 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1260 -700 0 0 {name=l67 lab=VGR}
C {devices/lab_pin.sym} 1300 -700 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=MJC9 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l69 lab=IO}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l70 lab=JU9}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l71 lab=VCR}
C {devices/lab_pin.sym} 1300 -600 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -700 0 0 {name=MJ10 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -670 0 1 {name=l73 lab=JU10}
C {devices/lab_pin.sym} 1460 -730 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l75 lab=VGR}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -600 0 0 {name=MJC10 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -570 0 1 {name=l77 lab=IO}
C {devices/lab_pin.sym} 1460 -630 0 1 {name=l78 lab=JU10}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l79 lab=VCR}
C {devices/lab_pin.sym} 1460 -600 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MJ11 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l81 lab=JU11}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l83 lab=VGR}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MJC11 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l85 lab=IO}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l86 lab=JU11}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l87 lab=VCR}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -700 0 0 {name=MJ12 L=8 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -670 0 1 {name=l89 lab=JU12}
C {devices/lab_pin.sym} 1780 -730 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l91 lab=VGR}
C {devices/lab_pin.sym} 1780 -700 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -600 0 0 {name=MJC12 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l93 lab=IO}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l94 lab=JU12}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l95 lab=VCR}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l96 lab=VDD}
T {12 units make J = 1.5 I_ref} 1960 -720 0 0 0.25 0.25 {}
T {MEMORY DEVICE, 2x2 COMMON CENTROID} 0 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MM1 L=4 W=4 nf=1 mult=1
ad="'W * 0.29 / 2'" pd="'W + 0.29'"
as="'W * 0.29 / 2'" ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l97 lab=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l99 lab=G}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l100 lab=VSS}
T {Vov 0.3 V at 2.5 I_ref} 90 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -300 0 0 {name=MM2 L=4 W=4 nf=1 mult=1
ad="'W * 0.29 / 2'" pd="'W + 0.29'"
as="'W * 0.29 / 2'" ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l101 lab=X}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l103 lab=G}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MM3 L=4 W=4 nf=1 mult=1
ad="'W * 0.29 / 2'" pd="'W + 0.29'"
as="'W * 0.29 / 2'" ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l105 lab=X}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l107 lab=G}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=MM4 L=4 W=4 nf=1 mult=1
ad="'W * 0.29 / 2'" pd="'W + 0.29'"
as="'W * 0.29 / 2'" ps="'W + 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l109 lab=X}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l111 lab=G}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MC L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l113 lab=IO}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l114 lab=X}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l115 lab=BO}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l116 lab=VSS}
T {Vdsat under 0.15 V at 80 uA} 90 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CG model=cap_mim_m3_1 W=16 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l117 lab=G}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l118 lab=VSS}
T {small enough to settle at 0.5 I_ref, ss and 125 C} 730 -310 0 0 0.25 0.25 {}
T {BOOSTER} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MB L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l119 lab=BO}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l121 lab=X}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l122 lab=VSS}
T {lvt in weak inversion keeps X low} 90 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MBL L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l123 lab=BO}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l125 lab=PB}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l126 lab=VDD}
T {p-unit} 290 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MBM L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l127 lab=PB}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l129 lab=PB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l130 lab=VDD}
T {mirrors the n-unit} 490 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MBN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l131 lab=PB}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l133 lab=VBN}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l134 lab=VSS}
T {n-unit, 5 uA} 690 -140 0 0 0.25 0.25 {}
T {SAMPLE SWITCH AND DUMMY} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MSN1 L=0.15 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l135 lab=MID}
C {devices/lab_pin.sym} 20 110 0 1 {name=l136 lab=G}
C {devices/lab_pin.sym} -20 80 0 0 {name=l137 lab=SMP_DELAYED}
C {devices/lab_pin.sym} 20 80 0 1 {name=l138 lab=VSS}
T {lvt, standard devices open at ss_cold} 90 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 80 0 0 {name=MSN2 L=0.15 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 50 0 1 {name=l139 lab=MID}
C {devices/lab_pin.sym} 180 110 0 1 {name=l140 lab=G}
C {devices/lab_pin.sym} 140 80 0 0 {name=l141 lab=SMP_DELAYED}
C {devices/lab_pin.sym} 180 80 0 1 {name=l142 lab=VSS}
T {two dummy units, 0.75 um for pm at ss_cold} 250 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 80 0 0 {name=MDN L=0.15 W=0.79 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 50 0 1 {name=l143 lab=G}
C {devices/lab_pin.sym} 340 110 0 1 {name=l144 lab=G}
C {devices/lab_pin.sym} 300 80 0 0 {name=l145 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 340 80 0 1 {name=l146 lab=VSS}
T {unit widened to null the gate step} 410 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MSP1 L=0.35 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l147 lab=MID}
C {devices/lab_pin.sym} 20 210 0 1 {name=l148 lab=G}
C {devices/lab_pin.sym} -20 240 0 0 {name=l149 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 20 240 0 1 {name=l150 lab=VDD}
T {opens after the NMOS} 90 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 240 0 0 {name=MSP2 L=0.35 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 270 0 1 {name=l151 lab=MID}
C {devices/lab_pin.sym} 180 210 0 1 {name=l152 lab=G}
C {devices/lab_pin.sym} 140 240 0 0 {name=l153 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 180 240 0 1 {name=l154 lab=VDD}
T {two dummy units} 250 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 240 0 0 {name=MDP L=0.35 W=0.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 1 {name=l155 lab=G}
C {devices/lab_pin.sym} 340 210 0 1 {name=l156 lab=G}
C {devices/lab_pin.sym} 300 240 0 0 {name=l157 lab=SMP_LATE}
C {devices/lab_pin.sym} 340 240 0 1 {name=l158 lab=VDD}
T {one unit} 410 220 0 0 0.25 0.25 {}
T {The NMOS half opens first, the PMOS half one inverter delay later, and each dummy turns on once its main device is off.} 0 320 0 0 0.25 0.25 {}
T {With the PMOS opening first, the doubling gain moved with process (about +0.04% a copy at ff and -40 C).} 0 340 0 0 0.25 0.25 {}
T {Main devices repeat the dummy unit because the kit scales the corner VT shift with 1/W.} 0 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l159 lab=SMP_B}
C {devices/lab_pin.sym} 20 410 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l161 lab=SMP}
C {devices/lab_pin.sym} 20 440 0 1 {name=l162 lab=VDD}
T {kit inverter} 90 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l163 lab=SMP_B}
C {devices/lab_pin.sym} 20 570 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} -20 540 0 0 {name=l165 lab=SMP}
C {devices/lab_pin.sym} 20 540 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 440 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 1 {name=l167 lab=SMP_DELAYED}
C {devices/lab_pin.sym} 180 410 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 140 440 0 0 {name=l169 lab=SMP_B}
C {devices/lab_pin.sym} 180 440 0 1 {name=l170 lab=VDD}
T {kit inverter} 250 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 540 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 510 0 1 {name=l171 lab=SMP_DELAYED}
C {devices/lab_pin.sym} 180 570 0 1 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 140 540 0 0 {name=l173 lab=SMP_B}
C {devices/lab_pin.sym} 180 540 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 470 0 1 {name=l205 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 340 410 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 300 440 0 0 {name=l207 lab=SMP_DELAYED}
C {devices/lab_pin.sym} 340 440 0 1 {name=l208 lab=VDD}
T {kit inverter} 410 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 540 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 510 0 1 {name=l209 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 340 570 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 300 540 0 0 {name=l211 lab=SMP_DELAYED}
C {devices/lab_pin.sym} 340 540 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 440 0 0 {name=MI5P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l213 lab=SMP_LATE}
C {devices/lab_pin.sym} 500 410 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 460 440 0 0 {name=l215 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 500 440 0 1 {name=l216 lab=VDD}
T {kit inverter} 570 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 540 0 0 {name=MI5N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 510 0 1 {name=l217 lab=SMP_LATE}
C {devices/lab_pin.sym} 500 570 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 460 540 0 0 {name=l219 lab=SMP_DELAYED_B}
C {devices/lab_pin.sym} 500 540 0 1 {name=l220 lab=VSS}
T {IO CHANGEOVER} 800 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 80 0 0 {name=MON L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l175 lab=BUS}
C {devices/lab_pin.sym} 820 110 0 1 {name=l176 lab=IO}
C {devices/lab_pin.sym} 780 80 0 0 {name=l177 lab=ON}
C {devices/lab_pin.sym} 820 80 0 1 {name=l178 lab=VSS}
T {50 mV at 31 uA, ss_cold} 890 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 80 0 0 {name=MOP L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 110 0 1 {name=l179 lab=BUS}
C {devices/lab_pin.sym} 980 50 0 1 {name=l180 lab=IO}
C {devices/lab_pin.sym} 940 80 0 0 {name=l181 lab=ON_B}
C {devices/lab_pin.sym} 980 80 0 1 {name=l182 lab=VDD}
T {lvt, min L} 1050 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 80 0 0 {name=MPN L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 50 0 1 {name=l183 lab=VPARK}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l184 lab=IO}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l185 lab=ON_B}
C {devices/lab_pin.sym} 1140 80 0 1 {name=l186 lab=VSS}
T {as BUS side} 1210 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 80 0 0 {name=MPP L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l187 lab=VPARK}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l188 lab=IO}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l189 lab=ON}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l190 lab=VDD}
T {as BUS side} 1370 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MI4P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l191 lab=ON_B}
C {devices/lab_pin.sym} 820 210 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 780 240 0 0 {name=l193 lab=ON}
C {devices/lab_pin.sym} 820 240 0 1 {name=l194 lab=VDD}
T {kit inverter} 890 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MI4N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l195 lab=ON_B}
C {devices/lab_pin.sym} 820 370 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 780 340 0 0 {name=l197 lab=ON}
C {devices/lab_pin.sym} 820 340 0 1 {name=l198 lab=VSS}
T {WIRE LOADS} 1200 220 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 300 0 0 {name=CW1 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l199 lab=IO}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 1300 300 0 0 {name=CW2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l201 lab=G}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l202 lab=VSS}
C {devices/capa.sym} 1400 300 0 0 {name=CW3 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l203 lab=X}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l204 lab=VSS}
T {SERIES SWITCH} 0 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MTN L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l300 lab=IO}
C {devices/lab_pin.sym} 20 750 0 1 {name=l301 lab=MID}
C {devices/lab_pin.sym} -20 720 0 0 {name=l302 lab=SMP_LATE}
C {devices/lab_pin.sym} 20 720 0 1 {name=l303 lab=VSS}
T {wide, so MID stays tied to IO while the gate switch opens} 90 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MTP L=0.35 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l304 lab=IO}
C {devices/lab_pin.sym} 20 850 0 1 {name=l305 lab=MID}
C {devices/lab_pin.sym} -20 880 0 0 {name=l306 lab=SMP_LATE_B}
C {devices/lab_pin.sym} 20 880 0 1 {name=l307 lab=VDD}
T {as the NMOS} 90 860 0 0 0.25 0.25 {}
T {MID floats in hold, so IO no longer swings against the held gate through the switch.} 0 940 0 0 0.25 0.25 {}
T {The series switch opens after both gate-switch halves and their dummies have switched.} 0 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MI6P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 470 0 1 {name=l308 lab=SMP_LATE_B}
C {devices/lab_pin.sym} 660 410 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 620 440 0 0 {name=l310 lab=SMP_LATE}
C {devices/lab_pin.sym} 660 440 0 1 {name=l311 lab=VDD}
T {kit inverter} 730 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 540 0 0 {name=MI6N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 510 0 1 {name=l312 lab=SMP_LATE_B}
C {devices/lab_pin.sym} 660 570 0 1 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 620 540 0 0 {name=l314 lab=SMP_LATE}
C {devices/lab_pin.sym} 660 540 0 1 {name=l315 lab=VSS}
C {devices/capa.sym} 1500 300 0 0 {name=CW4 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l316 lab=MID}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l317 lab=VSS}
