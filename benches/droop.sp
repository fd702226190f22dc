adc8 droop of a parked first copy and of the holder, through the whole core

* PARAMETERS
* A and H sample the input current itself, at both ends of the input range.
.param t0=250n
.param vin_level=0.08
.csparam period={period}
.csparam t0={t0}
.csparam window=10n
.csparam settle=25n

.include $ROOT/benches/core_phases.inc

* PHASES
* 0 input into A, 1 A into the meter (early reading), 2 A parked, 3 A into the meter (late
* reading, 750 ns after A's sample instant), 4 input into H, 5 and 6 H into the meter (early
* and late readings, 500 ns apart).
vped_on ped_on 0 0
vref_on ref_on 0 0
vb_on b_on 0 0
xin_on in_on phase_control s1=0 s2=4
xa_on a_on phase_control s1=0 w1=2 s2=3
xa_smp a_smp phase_control level0=1 s1=0 w1=0.5
xh_on h_on phase_control s1=4 w1=3
xh_smp h_smp phase_control level0=1 s1=4 w1=0.5
xb_smp b_smp phase_control level0=1
xmeter_on meter_on phase_control s1=1 s2=3 s3=5 w3=2

* CONTROL
.control
set num_threads=1
save i(vammeter)
let sentinel = -1e30
let failed = 0
let copy_worst = 0
let holder_worst = 0
let t_stop = t0 + 7*period

foreach vin_level 0.08 0.72
  alterparam vin_level = $vin_level
  reset
  tran 1n $&t_stop
  let copy_early = sentinel
  let copy_late = sentinel
  let holder_early = sentinel
  let holder_late = sentinel
  let t_from = t0 + period + settle
  let t_to = t_from + window
  meas tran copy_early avg i(vammeter) from=$&t_from to=$&t_to
  let t_to = t0 + 0.5*period + 750n
  let t_from = t_to - window
  meas tran copy_late avg i(vammeter) from=$&t_from to=$&t_to
  let t_from = t0 + 5*period + settle
  let t_to = t_from + window
  meas tran holder_early avg i(vammeter) from=$&t_from to=$&t_to
  let t_to = t0 + 4.5*period + 500n
  let t_from = t_to - window
  meas tran holder_late avg i(vammeter) from=$&t_from to=$&t_to
  if copy_early = sentinel | copy_late = sentinel | holder_early = sentinel | holder_late = sentinel
    let const.failed = 1
    break
  end

  * positive droop: the cell returns less current than it sampled
  let copy_droop = (copy_late - copy_early)*1e9
  let holder_droop = (holder_late - holder_early)*1e9
  echo "vin $vin_level V: copy $&copy_droop nA, holder $&holder_droop nA"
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
