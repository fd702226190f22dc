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

.include $ROOT/spice/vi_ref.sp

* SOURCES
* Every bias line, VGR and VCR come from the product's bias and reference loop, and the
* reference stays steered to VPARK, as in a compare phase with b = 0.
vreference refsrc 0 0.64
rreference refsrc vref 1k

* RESIDUE FIXTURE SCALE
* The residue fixture below sets a known previous residue, level times I_ref. I_ref at the
* corner is 0.64 V across a 25 kOhm res_high_po of the core's size; the fixture need only be
* close, because every decision is filed against the current measured at the comparator.
vscale scale_top 0 0.64
vref_meter scale_top scale_mid 0
xrscale scale_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=108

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

* H and both sources are parked throughout. Every cell samples on VPARK through the first half
* of the preset, so each memory gate starts defined. Gate switches close 4 ns after their
* phase starts and open at its middle.
xa_on a_on cmp_control t1={preset} t2={preset+period} t3={t_compare}
xa_smp a_smp cmp_control level0=1 t1={preset/2} t2={preset+4n} t3={preset+period/2}
xb_on b_on cmp_control t1={preset+period}
xb_smp b_smp cmp_control level0=1 t1={preset/2} t2={preset+period+4n} t3={preset+1.5*period}
xcmp_on cmp_on cmp_control level0=1 t1={preset} t2={t_compare+1n}
xcmp_rst cmp_rst cmp_control t1={preset} t2={t_compare}
xcmp_strobe cmp_strobe cmp_control t1={preset/2} t2={preset} t3={t_strobe}
vref_on ref_on 0 0
vped_on ped_on 0 0

* DEVICE UNDER TEST
* The core less the input converter and H, which sit on VPARK throughout a compare phase and
* only cost time here. Their switches' load on the bus and the wiring are estimates.
xbias vdd 0 vbp vbpc vbn vbnc bias
xres 0 rin rref res_pair
xvref vdd 0 vref rref bus vpark ref_on ped_on vgr vcr vbp vbpc vbn vbnc vi_ref
xa vdd 0 bus vpark a_on a_smp vgr vcr vbn si_cell
xb vdd 0 bus vpark b_on b_smp vgr vcr vbn si_cell
xpark vdd 0 vpark vbn park
vprobe bus cmpin 0
xcmp vdd 0 cmpin cmp_on cmp_rst cmp_strobe out vbn comp
csources bus 0 30f
cbus bus 0 60f
cpark vpark 0 60f
cgr vgr 0 40f
ccr vcr 0 40f

* LOAD
xmlp outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out 0 5f
