si_cell droop of a parked copy and of the holder

* OPTIONS
* Trapezoidal integration rings from point to point in the meters' currents by about
* 100 nA, which is 1.5% of a residue step, so the held currents are integrated with gear.
.options method=gear

* PARAMETERS
.param period=250n half=125n edge=2n
.param level=0
.param vcomp_level=0.85
.param cascode_drop=0.35
.csparam period={period}
.csparam settle=25n
.csparam window=10n
.csparam copy_hold=750n
.csparam holder_hold=500n

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE FIXTURE
vreference rtop 0 0.64
vref_meter rtop rfix 0
xrfix rfix 0 0 sky130_fd_pr__res_high_po w=1.41 l=108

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
ecascode vcr cascode_shift vgr 0 1
vcascode_shift cascode_shift 0 {-cascode_drop}

xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_n vdd vbn 5u

xpark vdd 0 vpark vbn park

* STIMULUS
* Both cells sample in the first phase, then the copy parks and the holder stays on its
* own bus, which a comparator stand-in holds at a fixed voltage.
vsmp smp_drive 0 pwl(0 {vdd} {half} {vdd} {half+edge} 0)
rsmp smp_drive smp 50
vcopy_on copy_on_drive 0 pwl(0 {vdd} {period} {vdd} {period+edge} 0)
rcopy_on copy_on_drive copy_on 50
vholder_on holder_on_drive 0 {vdd}
rholder_on holder_on_drive holder_on 50
vfixture_shape fixture_shape 0 pwl(0 1 {period} 1 {period+edge} 0)
bfixture_copy 0 copy_bus i={level}*i(vref_meter)*v(fixture_shape)
bfixture_holder holder_bus 0 i={level}*i(vref_meter)*v(fixture_shape)
vcomp_on comp_on_drive 0 pwl(0 0 {period} 0 {period+edge} {vdd})
rcomp_on comp_on_drive comp_on 50
vcomp_off comp_off_drive 0 pwl(0 {vdd} {period} {vdd} {period+edge} 0)
rcomp_off comp_off_drive comp_off 50

* DEVICE UNDER TEST
xcopy vdd 0 copy_bus copy_park copy_on smp vgr vcr vbn si_cell
vcopy_meter vpark copy_park 0
xholder vdd 0 holder_bus vpark holder_on smp vgr vcr vbn si_cell

* LOAD
xcomp_n holder_bus comp_on comp_in 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_p holder_bus comp_off comp_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vholder_meter comp_in comp_level 0
vcomp comp_level 0 {vcomp_level}
ccopy_bus copy_bus 0 150f
cholder_bus holder_bus 0 150f

* CONTROL
.control
set num_threads=1
save i(vcopy_meter) i(vholder_meter) i(vref_meter)
let sentinel = -1e30
let failed = 0
let copy_worst = 0
let holder_worst = 0
let t_first = period + settle
let t_first_end = t_first + window
let t_copy = t_first + copy_hold - window
let t_copy_end = t_first + copy_hold
let t_holder = t_first + holder_hold - window
let t_holder_end = t_first + holder_hold
let t_stop = t_copy_end + 10n

foreach level 0 1
  alterparam level = $level
  reset
  tran 5n $&t_stop
  let copy_start = sentinel
  let copy_end = sentinel
  let holder_start = sentinel
  let holder_end = sentinel
  meas tran copy_start avg i(vcopy_meter) from=$&t_first to=$&t_first_end
  meas tran copy_end avg i(vcopy_meter) from=$&t_copy to=$&t_copy_end
  meas tran holder_start avg i(vholder_meter) from=$&t_first to=$&t_first_end
  meas tran holder_end avg i(vholder_meter) from=$&t_holder to=$&t_holder_end
  if copy_start = sentinel | copy_end = sentinel | holder_start = sentinel | holder_end = sentinel
    let const.failed = 1
    break
  end
  * the copy's meter reads the current it sinks, the holder's the current it returns
  let copy_droop = (copy_end - copy_start)*1e9
  let holder_droop = (holder_start - holder_end)*1e9
  echo "level $level: copy $&copy_droop nA, holder $&holder_droop nA"
  if abs(copy_droop) > abs(copy_worst)
    let const.copy_worst = copy_droop
  end
  if abs(holder_droop) > abs(holder_worst)
    let const.holder_worst = holder_droop
  end
end

if failed = 1
  echo "droop: a measure failed, no figures"
else
  echo "droop_copy_na = $&copy_worst"
  echo "droop_h_na = $&holder_worst"
end
.endc
.end
