v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -300 -680 0 0 {name=p2 lab=RIN}
C {devices/iopin.sym} -300 -660 0 0 {name=p3 lab=RREF}
T {SEGMENTS} -300 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -100 -150 0 0 {name=RD1 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l3 lab=VSS}
T {dummy} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -150 0 0 {name=RA1 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l4 lab=RIN}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l5 lab=A1}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l6 lab=VSS}
T {R_in segment} 100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -150 0 0 {name=RB1 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 lab=RREF}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l8 lab=B1}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l9 lab=VSS}
T {R_ref segment} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 -150 0 0 {name=RB2 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l10 lab=B1}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l11 lab=B2}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 -150 0 0 {name=RA2 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l13 lab=A1}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l14 lab=A2}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -150 0 0 {name=RA3 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l16 lab=A2}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l17 lab=A3}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 -150 0 0 {name=RB3 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -180 0 0 {name=l19 lab=B2}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l20 lab=B3}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 -150 0 0 {name=RB4 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l22 lab=B3}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l23 lab=B4}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1980 -150 0 0 {name=RA4 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l25 lab=A3}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l26 lab=A4}
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2240 -150 0 0 {name=RA5 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -180 0 0 {name=l28 lab=A4}
C {devices/lab_pin.sym} 2240 -120 0 0 {name=l29 lab=A5}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -150 0 0 {name=RB5 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -180 0 0 {name=l31 lab=B4}
C {devices/lab_pin.sym} 2500 -120 0 0 {name=l32 lab=B5}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2760 -150 0 0 {name=RB6 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 -180 0 0 {name=l34 lab=B5}
C {devices/lab_pin.sym} 2760 -120 0 0 {name=l35 lab=B6}
C {devices/lab_pin.sym} 2740 -150 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3020 -150 0 0 {name=RA6 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l37 lab=A5}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=l38 lab=A6}
C {devices/lab_pin.sym} 3000 -150 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3280 -150 0 0 {name=RA7 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3280 -180 0 0 {name=l40 lab=A6}
C {devices/lab_pin.sym} 3280 -120 0 0 {name=l41 lab=A7}
C {devices/lab_pin.sym} 3260 -150 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3540 -150 0 0 {name=RB7 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3540 -180 0 0 {name=l43 lab=B6}
C {devices/lab_pin.sym} 3540 -120 0 0 {name=l44 lab=B7}
C {devices/lab_pin.sym} 3520 -150 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -150 0 0 {name=RB8 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -180 0 0 {name=l46 lab=B7}
C {devices/lab_pin.sym} 3800 -120 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3780 -150 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4060 -150 0 0 {name=RA8 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4060 -180 0 0 {name=l49 lab=A7}
C {devices/lab_pin.sym} 4060 -120 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 4040 -150 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4320 -150 0 0 {name=RD2 W=5.73 L=53.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4320 -180 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 4320 -120 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 4300 -150 0 0 {name=l54 lab=VSS}
T {dummy} 4260 -220 0 0 0.2 0.2 {}
