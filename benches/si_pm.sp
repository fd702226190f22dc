si_cell sampling loop phase margin with the bus load

* BLOCKS
* Dropped by signoff wherever it supplies the block itself.
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/ota_fc.spice
.include $ROOT/build/sim/ref_array.spice
.include $ROOT/build/sim/res_pair.spice
.include $ROOT/build/sim/park.spice
.include $ROOT/build/sim/si_cell.spice
.include $ROOT/spice/vi_ref.sp

* PARAMETERS
.param level=1
.param inject_voltage=1 inject_current=0

* SUPPLY
vsupply vdd 0 {vdd}

* BIAS AND REFERENCE
* VGR, VCR and VBN come from the reference converter and the bias block as in adc8_core.
* I_ref and the pedestal are steered to VPARK, so BUS carries only the cells and the fixture.
xbias vdd 0 vbp vbpc vbn vbnc bias
xres res_vss rin rref res_pair
vres_meter res_vss 0 0
vreference vref_source 0 0.64
rreference vref_source vref 1k
vref_off ref_off_drive 0 0
rref_off ref_off_drive ref_on 50
rped_off ref_off_drive ped_on 50
xvref vdd 0 vref rref bus vpark ref_on ped_on vgr vcr vbp vbpc vbn vbnc vi_ref
xpark vdd 0 vpark vbn park

* STIMULUS
* H samples while A and B hold on the bus. The row is defined at a known residue, which
* no block of the converter can set on its own, so a fixture copies the reference current
* that res_pair returns to ground. It sinks three times the wanted residue, because at DC
* A and B share H's gate voltage and take a third each.
vh_on h_on_drive 0 {vdd}
rh_on h_on_drive h_on 50
vsmp_open smp_open_drive 0 0
rsmp_open smp_open_drive smp_open 50
va_on a_on_drive 0 {vdd}
ra_on a_on_drive a_on 50
vb_on b_on_drive 0 {vdd}
rb_on b_on_drive b_on 50
bfixture bus 0 i={-3*level}*i(vres_meter)

* DEVICE UNDER TEST
* H's own SMP switch is held open and a kit transmission gate of the same size closes the
* loop from IO to the memory gate, so the loop can be broken at the gate. Keep its sizes
* equal to the cell's SMP switch.
xh vdd 0 bus vpark h_on smp_open vgr vcr vbn si_cell
xloop_n1 xh.io vdd loop_end 0 sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xloop_n2 xh.io vdd loop_end 0 sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xloop_p1 xh.io 0 loop_end vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xloop_p2 xh.io 0 loop_end vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
vinject xh.g loop_end dc 0 ac {inject_voltage}
iinject 0 loop_end dc 0 ac {inject_current}

* A and B hold. Their gates reach H's through inductors that are open above a few Hz.
xa vdd 0 bus vpark a_on smp_open vgr vcr vbn si_cell
xb vdd 0 bus vpark b_on smp_open vgr vcr vbn si_cell
la_gate xa.g xh.g 1g
lb_gate xb.g xh.g 1g

* LOAD
* the comparator stand-in's open gate and the bus wire with both steering switches
xcomp_n bus 0 comp_in 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp_p bus vdd comp_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcomp comp_in 0 0.85
cbus bus 0 150f

* CONTROL
.control
set num_threads=1
let pm_worst = 1000
let failed = 0
foreach level 1 -1
  alterparam level = $level
  alterparam inject_voltage = 1
  alterparam inject_current = 0
  reset
  ac dec 40 1k 10g
  let forward = -v(loop_end)/v(xh.g)
  set voltage_plot = $curplot
  alterparam inject_voltage = 0
  alterparam inject_current = 1
  reset
  ac dec 40 1k 10g
  let tv = {$voltage_plot}.forward
  let ti = -(1 + i(vinject))/i(vinject)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let crossing = -1
  let phase_at = 1000
  meas ac crossing when gain_db=0 fall=1
  meas ac phase_at find phase_deg when gain_db=0 fall=1
  if crossing < 0 | phase_at > 999
    let const.failed = 1
    break
  end
  let margin = 180 + phase_at

  * cph unwraps from 1 kHz, where the inductors can leave the phase a turn off
  while margin > 180
    let margin = margin - 360
  end
  while margin <= -180
    let margin = margin + 360
  end
  let crossing_mhz = crossing/1e6
  echo "level $level: crossing $&crossing_mhz MHz, margin $&margin deg"
  if margin < pm_worst
    let const.pm_worst = margin
  end
end
if failed = 1
  echo "si_pm: the loop gain never crossed 0 dB, no figure"
else
  echo "pm_deg = $&pm_worst"
end
.endc
.end
