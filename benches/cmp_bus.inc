* comparator on the bus after real sampling phases, used by cmp_ofs and cmp_t

* PARAMETERS
* A short preset decision, then three phases of 250 ns: A samples, B samples, compare.
* Both cells sample the previous residue, level times I_ref, so B leaves the bus at
* V_GS(J + level*I_ref). delta is the net fixture current into the comparator in the
* compare phase.
.param period=250n
.param edge=2n
.param preset=80n
.param level=0
.param delta=0
.param ipre=-2u
.param t_compare={preset+2*period}
.param t_strobe={t_compare+period/2}
.param t_stop={t_strobe+25n}

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS
xbias vdd 0 vbp vcr vbn vbnc bias

* REFERENCE FIXTURE
* I_ref at the corner is 0.64 V across a 25 kOhm res_high_po. One ref unit and its cascode
* carry I_ref/8, and VGR follows them through an ideal buffer, because the reference loop
* holds VGR far stiffer than one unit could.
vreference rtop 0 0.64
vref_meter rtop rfix 0
xrfix rfix 0 0 sky130_fd_pr__res_high_po w=1.41 l=108
xunit unit gate vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc gate vcr unit vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
bunit gate 0 i=i(vref_meter)/8
egate vgr 0 gate 0 1

* STIMULUS
* The residue fixture stands in for I_ref and the residue sources. It starts only after
* the comparator has joined the bus, because the bus has no DC path at the operating point.
vshape_preset shape_preset 0 pwl(0 0 {3*edge} 0 {4*edge} 1 {preset} 1 {preset+edge} 0)
vshape_sample shape_sample 0 pwl(0 0 {preset} 0 {preset+edge} 1 {t_compare} 1 {t_compare+edge} 0)
vshape_compare shape_compare 0 pwl(0 0 {t_compare} 0 {t_compare+edge} 1)
bfix 0 bus i={ipre}*v(shape_preset) + {level}*i(vref_meter)*(v(shape_sample) + 2*v(shape_compare))
+ + {delta}*v(shape_compare)

* PHASE CONTROLS
* A control starts at level0 (0 or 1) and toggles at t1 to t4. Unused toggles lie past the end.
.subckt cmp_control out level0=0 t1=1 t2=2 t3=3 t4=4
vcontrol src 0 pwl(0 {level0*vdd} {t1} {level0*vdd} {t1+edge} {(1-level0)*vdd}
+ {t2} {(1-level0)*vdd} {t2+edge} {level0*vdd} {t3} {level0*vdd} {t3+edge} {(1-level0)*vdd}
+ {t4} {(1-level0)*vdd} {t4+edge} {level0*vdd})
rcontrol src out 50
.ends

* H is parked through the compare phase and is left out. A and B sample on VPARK through the
* first half of the preset, so their gates start defined. Gate switches close 4 ns after their
* phase starts and open at its middle.
xa_on a_on cmp_control t1={preset} t2={preset+period} t3={t_compare}
xa_smp a_smp cmp_control level0=1 t1={preset/2} t2={preset+4n} t3={preset+period/2}
xb_on b_on cmp_control t1={preset+period}
xb_smp b_smp cmp_control level0=1 t1={preset/2} t2={preset+period+4n} t3={preset+1.5*period}
xcmp_on cmp_on cmp_control level0=1 t1={preset} t2={t_compare+1n}
xcmp_rst cmp_rst cmp_control t1={preset} t2={t_compare}
xcmp_strobe cmp_strobe cmp_control t1={preset/2} t2={preset} t3={t_strobe}

* DEVICE UNDER TEST
xa vdd 0 bus vpark a_on a_smp vgr vcr vbn si_cell
xb vdd 0 bus vpark b_on b_smp vgr vcr vbn si_cell
xpark vdd 0 vpark vbn park
vprobe bus cmpin 0
xcmp vdd 0 cmpin cmp_on cmp_rst cmp_strobe out vbn comp

* LOAD
* The three source outputs that are off the bus and the bus wiring are estimates.
csources bus 0 45f
cbus bus 0 60f
cpark vpark 0 60f
xmlp outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out 0 5f
