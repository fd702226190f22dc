si_cell doubling over the residue range

* OPTIONS
* Trapezoidal integration rings from point to point in the meters' currents by about
* 100 nA, which is 1.5% of a residue step, so the held currents are integrated with gear.
* The local slope must resolve 1 nA, so the step is held to 0.5 ns. A 5 ns step read
* 0.34% at ss and -40 C, against 0.11% at 0.5 ns.
.options method=gear

* PARAMETERS
.param period=250n half=125n edge=2n
.param level=0 bit=1
.param vcomp_level=0.85
.param cascode_drop=0.35
.csparam period={period}
.csparam half={half}
.csparam window=50n

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE FIXTURE
* I_ref at the corner is 0.64 V across a 25 kOhm res_high_po, copied into the ideal
* fixture currents below.
vreference rtop 0 0.64
vref_meter rtop rfix 0
xrfix rfix 0 0 sky130_fd_pr__res_high_po w=1.41 l=108

* 8 ref units and cascodes carrying I_ref make VGR
xunit1 unit1 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc1 vgr vcr unit1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit2 unit2 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc2 vgr vcr unit2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit3 unit3 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc3 vgr vcr unit3 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit4 unit4 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc4 vgr vcr unit4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit5 unit5 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc5 vgr vcr unit5 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit6 unit6 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc6 vgr vcr unit6 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit7 unit7 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc7 vgr vcr unit7 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit8 unit8 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcasc8 vgr vcr unit8 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
bref_diode vgr 0 i=i(vref_meter)
* VCR follows VGR through a buffer, so the cascode gates' kicks stay off VGR
ecascode vcr cascode_shift vgr 0 1
vcascode_shift cascode_shift 0 {-cascode_drop}

* one bias n-unit at 5 uA makes VBN
xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_n vdd vbn 5u

xpark vdd 0 vpark vbn park

* STIMULUS
* Phases of one residue: 0 fixture into H, 1 A from H, 2 B from H, 3 A and B into the
* comparator, 4 H from A, B and bit*I_ref, 5 A from H, 6 A alone into the comparator.
vh_on h_on_drive 0 pwl(0 {vdd} {3*period} {vdd} {3*period+edge} 0 {4*period} 0 {4*period+edge} {vdd}
+ {6*period} {vdd} {6*period+edge} 0)
rh_on h_on_drive h_on 50
vh_smp h_smp_drive 0 pwl(0 {vdd} {half} {vdd} {half+edge} 0 {4*period} 0 {4*period+edge} {vdd}
+ {4*period+half} {vdd} {4*period+half+edge} 0)
rh_smp h_smp_drive h_smp 50

va_on a_on_drive 0 pwl(0 0 {period} 0 {period+edge} {vdd} {2*period} {vdd} {2*period+edge} 0
+ {3*period} 0 {3*period+edge} {vdd})
ra_on a_on_drive a_on 50
va_smp a_smp_drive 0 pwl(0 {vdd} {half} {vdd} {half+edge} 0 {period} 0 {period+edge} {vdd}
+ {period+half} {vdd} {period+half+edge} 0 {5*period} 0 {5*period+edge} {vdd}
+ {5*period+half} {vdd} {5*period+half+edge} 0)
ra_smp a_smp_drive a_smp 50

vb_on b_on_drive 0 pwl(0 0 {2*period} 0 {2*period+edge} {vdd} {5*period} {vdd} {5*period+edge} 0)
rb_on b_on_drive b_on 50
vb_smp b_smp_drive 0 pwl(0 {vdd} {half} {vdd} {half+edge} 0 {2*period} 0 {2*period+edge} {vdd}
+ {2*period+half} {vdd} {2*period+half+edge} 0)
rb_smp b_smp_drive b_smp 50

* H starts out sampling the fixture, and A and B start diode-connected on VPARK, so every
* memory gate has a defined operating point.
vfixture_shape fixture_shape 0 pwl(0 1 {period} 1 {period+edge} 0)
bfixture bus 0 i={level}*i(vref_meter)*v(fixture_shape)
vref_shape ref_shape 0 pwl(0 0 {4*period} 0 {4*period+edge} 1 {5*period} 1 {5*period+edge} 0)
bref_bus 0 bus i={bit}*i(vref_meter)*v(ref_shape)
bref_park 0 vpark i=i(vref_meter)*(1-{bit}*v(ref_shape))

vcomp_on comp_on_drive 0 pwl(0 0 {3*period} 0 {3*period+edge} {vdd} {4*period} {vdd}
+ {4*period+edge} 0 {6*period} 0 {6*period+edge} {vdd})
rcomp_on comp_on_drive comp_on 50
vcomp_off comp_off_drive 0 pwl(0 {vdd} {3*period} {vdd} {3*period+edge} 0 {4*period} 0
+ {4*period+edge} {vdd} {6*period} {vdd} {6*period+edge} 0)
rcomp_off comp_off_drive comp_off 50

* DEVICE UNDER TEST
xh vdd 0 bus vpark h_on h_smp vgr vcr vbn si_cell
xa vdd 0 bus vpark a_on a_smp vgr vcr vbn si_cell
xb vdd 0 bus vpark b_on b_smp vgr vcr vbn si_cell

* LOAD
* The comparator in reset takes only about 15 uA at its input, against up to 2 I_ref here,
* so a kit transmission gate into a 0.85 V source through a meter stands in for it.
xcomp_n bus comp_on comp_in 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_p bus comp_off comp_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vammeter comp_in comp_level 0
vcomp comp_level 0 {vcomp_level}
* bus wire and the steering switches of the two V-I converters
cbus bus 0 150f

* CONTROL
.control
set num_threads=1
save bus i(vammeter) i(vref_meter) @m.xh.xmm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xmm2.msky130_fd_pr__nfet_01v8[id] @m.xh.xmm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xh.xmm4.msky130_fd_pr__nfet_01v8[id]
let sentinel = -1e30
let failed = 0
let i_ref_measured = sentinel
let h_min = 1
let bus_low = 10
let bus_high = -10
let t_doubled = 3*period + half - window
let t_doubled_end = 3*period + half
let t_stored = 6*period + half - window
let t_stored_end = 6*period + half
let t_stop = 7*period
echo "case,residue,measured,ideal" > dbl.csv

foreach bit 1 0
  foreach step 0 1 2 3 4 5 6 7 8
    let level = $step/8
    * With b = 0 the new residue -2r leaves the cell's range above r = I_ref/2.
    if $bit = 0 & $step > 4
      continue
    end
    alterparam level = $&level
    alterparam bit = $bit
    reset
    tran 0.5n $&t_stop
    let i_ref_run = sentinel
    let doubled = sentinel
    let stored = sentinel
    let h_run = sentinel
    meas tran i_ref_run avg i(vref_meter) from=0 to=$&t_stop
    meas tran doubled avg i(vammeter) from=$&t_doubled to=$&t_doubled_end
    meas tran stored avg i(vammeter) from=$&t_stored to=$&t_stored_end
    let memory = @m.xh.xmm1.msky130_fd_pr__nfet_01v8[id] + @m.xh.xmm2.msky130_fd_pr__nfet_01v8[id]
    + + @m.xh.xmm3.msky130_fd_pr__nfet_01v8[id] + @m.xh.xmm4.msky130_fd_pr__nfet_01v8[id]
    meas tran h_run min memory from=0 to=$&t_stop
    if i_ref_run = sentinel | doubled = sentinel | stored = sentinel | h_run = sentinel
      let const.failed = 1
      break
    end
    let const.i_ref_measured = i_ref_run
    let residue = level*i_ref_run
    let doubled = -doubled
    let stored = -stored
    let twice = 2*residue
    let remainder = twice - $bit*i_ref_run
    if $bit = 1
      echo "doubled,$&residue,$&doubled,$&twice" >> dbl.csv
      echo "stored_b1,$&residue,$&stored,$&remainder" >> dbl.csv
    else
      echo "stored_b0,$&residue,$&stored,$&remainder" >> dbl.csv
    end
    if h_run < h_min
      let const.h_min = h_run
    end
    foreach phase 0 1 2 4 5
      let t_sample = $phase*period + half
      let bus_sample = sentinel
      meas tran bus_sample find v(bus) at=$&t_sample
      if bus_sample = sentinel
        let const.failed = 1
      end
      if bus_sample < bus_low
        let const.bus_low = bus_sample
      end
      if bus_sample > bus_high
        let const.bus_high = bus_sample
      end
    end
  end
  if failed = 1
    break
  end
end

if failed = 1
  echo "dbl: a measure failed, no figures"
  shell rm -f dbl.csv
else
  let h_min_ua = h_min*1e6
  let i_ref_ua = i_ref_measured*1e6
  echo "h_min_ua = $&h_min_ua"
  echo "i_ref_ua = $&i_ref_ua"
  echo "bus_sample_min_v = $&bus_low"
  echo "bus_sample_max_v = $&bus_high"
end
.endc
.end
