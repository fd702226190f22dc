v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -300 -60 0 0 0.4 0.4 {}
T {n-unit, 5 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBPL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {p-unit diode, local VBP} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MB1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 30 0 0 {name=l5 lab=VBPL}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=VBPL}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=VDD}
T {INPUT STAGE} -300 260 0 0 0.4 0.4 {}
T {four p-units, 20 uA} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MS1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=VBPL}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 320 0 0 {name=MS2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 350 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 200 320 0 0 {name=l14 lab=VBPL}
C {devices/lab_pin.sym} 240 290 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 240 320 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 320 0 0 {name=MS3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 350 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 420 320 0 0 {name=l18 lab=VBPL}
C {devices/lab_pin.sym} 460 290 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 460 320 0 0 {name=l20 lab=VDD}
T {sets trip, wide for loop speed} 600 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 320 0 0 {name=MA L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 640 320 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 680 350 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 680 320 0 0 {name=l24 lab=VSS}
T {transresistance} 820 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 320 0 0 {name=RF W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 290 0 0 {name=l25 lab=Y}
C {devices/lab_pin.sym} 880 350 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 860 320 0 0 {name=l27 lab=VSS}
T {small, short RF-CF memory} 1040 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 320 0 0 {name=CF model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l28 lab=Y}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l29 lab=X}
T {clamp, sources bus} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 320 0 0 {name=MCN L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 290 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l31 lab=Y}
C {devices/lab_pin.sym} 1340 350 0 0 {name=l32 lab=X}
C {devices/lab_pin.sym} 1340 320 0 0 {name=l33 lab=VSS}
T {clamp, sinks bus} 1480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 320 0 0 {name=MCP L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l35 lab=Y}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l36 lab=X}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l37 lab=VDD}
T {input gate, low Ron} 1700 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 320 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 290 0 0 {name=l38 lab=IN}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l39 lab=ON}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l40 lab=XS}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MIP L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l42 lab=IN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 lab=ONB}
C {devices/lab_pin.sym} 20 490 0 0 {name=l44 lab=XS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l45 lab=VDD}
T {reset short, minimum size} 160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 520 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 490 0 0 {name=l46 lab=Y}
C {devices/lab_pin.sym} 200 520 0 0 {name=l47 lab=RST}
C {devices/lab_pin.sym} 240 550 0 0 {name=l48 lab=X}
C {devices/lab_pin.sym} 240 520 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 520 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 550 0 0 {name=l50 lab=Y}
C {devices/lab_pin.sym} 420 520 0 0 {name=l51 lab=RSTB}
C {devices/lab_pin.sym} 460 490 0 0 {name=l52 lab=X}
C {devices/lab_pin.sym} 460 520 0 0 {name=l53 lab=VDD}
T {fourth p-unit} 600 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 520 0 0 {name=MS4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 550 0 0 {name=l204 lab=Y}
C {devices/lab_pin.sym} 640 520 0 0 {name=l205 lab=VBPL}
C {devices/lab_pin.sym} 680 490 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 680 520 0 0 {name=l207 lab=VDD}
T {6 kOhm: bus capacitance off the loop} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 520 0 0 {name=RIN W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 490 0 0 {name=l208 lab=XS}
C {devices/lab_pin.sym} 880 550 0 0 {name=l209 lab=X}
C {devices/lab_pin.sym} 860 520 0 0 {name=l210 lab=VSS}
T {PREAMPLIFIER} -300 780 0 0 0.4 0.4 {}
T {two n-units, 10 uA} -60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MT1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l54 lab=TAIL}
C {devices/lab_pin.sym} -20 840 0 0 {name=l55 lab=VBN}
C {devices/lab_pin.sym} 20 870 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 20 840 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 840 0 0 {name=MT2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 810 0 0 {name=l58 lab=TAIL}
C {devices/lab_pin.sym} 200 840 0 0 {name=l59 lab=VBN}
C {devices/lab_pin.sym} 240 870 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 240 840 0 0 {name=l61 lab=VSS}
T {16 um2 for offset, weak inversion} 380 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 840 0 0 {name=MPA L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 810 0 0 {name=l62 lab=DA}
C {devices/lab_pin.sym} 420 840 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 460 870 0 0 {name=l64 lab=TAIL}
C {devices/lab_pin.sym} 460 840 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 840 0 0 {name=MPB L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 810 0 0 {name=l66 lab=DB}
C {devices/lab_pin.sym} 640 840 0 0 {name=l67 lab=X}
C {devices/lab_pin.sym} 680 870 0 0 {name=l68 lab=TAIL}
C {devices/lab_pin.sym} 680 840 0 0 {name=l69 lab=VSS}
T {100k loads, outputs near 1.3 V} 820 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 840 0 0 {name=RLA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 810 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 880 870 0 0 {name=l71 lab=DA}
C {devices/lab_pin.sym} 860 840 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 840 0 0 {name=RLB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 810 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l74 lab=DB}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l75 lab=VSS}
T {LATCH} -300 1100 0 0 0.4 0.4 {}
T {tail} -60 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MLT L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l76 lab=LT}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l77 lab=LAT}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l79 lab=VSS}
T {input, 2 um2} 160 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1160 0 0 {name=MLI1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l80 lab=N1}
C {devices/lab_pin.sym} 200 1160 0 0 {name=l81 lab=DA}
C {devices/lab_pin.sym} 240 1190 0 0 {name=l82 lab=LT}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 1160 0 0 {name=MLI2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1130 0 0 {name=l84 lab=N2}
C {devices/lab_pin.sym} 420 1160 0 0 {name=l85 lab=DB}
C {devices/lab_pin.sym} 460 1190 0 0 {name=l86 lab=LT}
C {devices/lab_pin.sym} 460 1160 0 0 {name=l87 lab=VSS}
T {NMOS 0.6 um2 for offset} 600 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1160 0 0 {name=MLC1 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1130 0 0 {name=l88 lab=OA}
C {devices/lab_pin.sym} 640 1160 0 0 {name=l89 lab=OB}
C {devices/lab_pin.sym} 680 1190 0 0 {name=l90 lab=N1}
C {devices/lab_pin.sym} 680 1160 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1160 0 0 {name=MLC2 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l92 lab=OB}
C {devices/lab_pin.sym} 860 1160 0 0 {name=l93 lab=OA}
C {devices/lab_pin.sym} 900 1190 0 0 {name=l94 lab=N2}
C {devices/lab_pin.sym} 900 1160 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1160 0 0 {name=MLP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1190 0 0 {name=l96 lab=OA}
C {devices/lab_pin.sym} 1080 1160 0 0 {name=l97 lab=OB}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1160 0 0 {name=MLP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1190 0 0 {name=l100 lab=OB}
C {devices/lab_pin.sym} 1300 1160 0 0 {name=l101 lab=OA}
C {devices/lab_pin.sym} 1340 1130 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1340 1160 0 0 {name=l103 lab=VDD}
T {precharge} 1480 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1160 0 0 {name=MLR1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1190 0 0 {name=l104 lab=OA}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l105 lab=LAT}
C {devices/lab_pin.sym} 1560 1130 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1560 1160 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1160 0 0 {name=MLR2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1190 0 0 {name=l108 lab=OB}
C {devices/lab_pin.sym} 1740 1160 0 0 {name=l109 lab=LAT}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MLR3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l112 lab=N1}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l113 lab=LAT}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 1360 0 0 {name=MLR4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1390 0 0 {name=l116 lab=N2}
C {devices/lab_pin.sym} 200 1360 0 0 {name=l117 lab=LAT}
C {devices/lab_pin.sym} 240 1330 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 240 1360 0 0 {name=l119 lab=VDD}
T {CONTROL} -300 1620 0 0 0.4 0.4 {}
T {minimum inverter} -60 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=XIONP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l120 lab=ONB}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l121 lab=ON}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 1680 0 0 {name=XIONN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1650 0 0 {name=l124 lab=ONB}
C {devices/lab_pin.sym} 200 1680 0 0 {name=l125 lab=ON}
C {devices/lab_pin.sym} 240 1710 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l127 lab=VSS}
T {minimum inverter} 380 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1680 0 0 {name=XIRSTP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1710 0 0 {name=l128 lab=RSTB}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l129 lab=RST}
C {devices/lab_pin.sym} 460 1650 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 1680 0 0 {name=XIRSTN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l132 lab=RSTB}
C {devices/lab_pin.sym} 640 1680 0 0 {name=l133 lab=RST}
C {devices/lab_pin.sym} 680 1710 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 680 1680 0 0 {name=l135 lab=VSS}
T {minimum inverter} 820 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1680 0 0 {name=XISTRP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1710 0 0 {name=l136 lab=STROBEB}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l137 lab=STROBE}
C {devices/lab_pin.sym} 900 1650 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 900 1680 0 0 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1680 0 0 {name=XISTRN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1650 0 0 {name=l140 lab=STROBEB}
C {devices/lab_pin.sym} 1080 1680 0 0 {name=l141 lab=STROBE}
C {devices/lab_pin.sym} 1120 1710 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1120 1680 0 0 {name=l143 lab=VSS}
T {nor, series PMOS doubled} 1260 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1680 0 0 {name=MNLP1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1710 0 0 {name=l144 lab=NLM}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l145 lab=RST}
C {devices/lab_pin.sym} 1340 1650 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1340 1680 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1680 0 0 {name=MNLP2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1710 0 0 {name=l148 lab=LAT}
C {devices/lab_pin.sym} 1520 1680 0 0 {name=l149 lab=STROBEB}
C {devices/lab_pin.sym} 1560 1650 0 0 {name=l150 lab=NLM}
C {devices/lab_pin.sym} 1560 1680 0 0 {name=l151 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1680 0 0 {name=MNLN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l152 lab=LAT}
C {devices/lab_pin.sym} 1740 1680 0 0 {name=l153 lab=RST}
C {devices/lab_pin.sym} 1780 1710 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1780 1680 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1880 0 0 {name=MNLN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l156 lab=LAT}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l157 lab=STROBEB}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l159 lab=VSS}
T {OUTPUT LATCH} -300 2140 0 0 0.4 0.4 {}
T {nand, series NMOS doubled} -60 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MNDSP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l160 lab=Q}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l161 lab=OB}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 2200 0 0 {name=MNDSP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 2230 0 0 {name=l164 lab=Q}
C {devices/lab_pin.sym} 200 2200 0 0 {name=l165 lab=QB}
C {devices/lab_pin.sym} 240 2170 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l167 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 2200 0 0 {name=MNDSN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2170 0 0 {name=l168 lab=Q}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l169 lab=OB}
C {devices/lab_pin.sym} 460 2230 0 0 {name=l170 lab=NDS}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 2200 0 0 {name=MNDSN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2170 0 0 {name=l172 lab=NDS}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l173 lab=QB}
C {devices/lab_pin.sym} 680 2230 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 2200 0 0 {name=MNDRP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l176 lab=QB}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l177 lab=OA}
C {devices/lab_pin.sym} 900 2170 0 0 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l179 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2200 0 0 {name=MNDRP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l180 lab=QB}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l181 lab=Q}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1120 2200 0 0 {name=l183 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2200 0 0 {name=MNDRN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2170 0 0 {name=l184 lab=QB}
C {devices/lab_pin.sym} 1300 2200 0 0 {name=l185 lab=OA}
C {devices/lab_pin.sym} 1340 2230 0 0 {name=l186 lab=NDR}
C {devices/lab_pin.sym} 1340 2200 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2200 0 0 {name=MNDRN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2170 0 0 {name=l188 lab=NDR}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l189 lab=Q}
C {devices/lab_pin.sym} 1560 2230 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1560 2200 0 0 {name=l191 lab=VSS}
T {drives bridge and wire} 1700 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2200 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2230 0 0 {name=l192 lab=OUT}
C {devices/lab_pin.sym} 1740 2200 0 0 {name=l193 lab=QB}
C {devices/lab_pin.sym} 1780 2170 0 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MON L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l196 lab=OUT}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l197 lab=QB}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l199 lab=VSS}
T {WIRE LOADS} -300 2660 0 0 0.4 0.4 {}
T {input and trip nodes} -60 2770 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2720 0 0 {name=CX value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 2690 0 0 {name=l200 lab=X}
C {devices/lab_pin.sym} 0 2750 0 0 {name=l201 lab=VSS}
C {devices/capa.sym} 220 2720 0 0 {name=CY value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 220 2690 0 0 {name=l202 lab=Y}
C {devices/lab_pin.sym} 220 2750 0 0 {name=l203 lab=VSS}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=RST}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=STROBE}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -300 -260 0 0 {name=p8 lab=VBN}
