adc8 noise of the sampling configurations and of the comparator, for the behavioural model

* OPTIONS
* ngspice's default solver, KLU, gives wrong .noise results, so this deck uses Sparse. Each .noise
* run keeps its operating point as a plot of its own, which gives the held gates their voltages.
.options sparse keepopinfo

* PARAMETERS
* Mid-scale input (code 128 at its centre), so the first residue is I_ref/2 and every cell
* runs at the middle of its range.
.param vin_level=0.40125
.param vref_level=0.64
.csparam vdd_level={vdd}

.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp

* SUPPLY AND STIMULUS
vsupply vdd 0 {vdd}
vinput insrc 0 {vin_level}
rinput insrc vin 1k
vreference refsrc 0 {vref_level}
rreference refsrc vref 1k

* NOISE INPUT
* Zero at DC. Every .noise run names it as its input, but only the comparator's run uses the
* input-referred result (through its own transimpedance, below).
iprobe 0 bus dc 0 ac 1

* SWITCH CONTROLS
* DC levels, set for each configuration in the control section
vin_on in_on 0 0
vref_on ref_on 0 0
vped_on ped_on 0 0
vh_on h_on 0 0
va_on a_on 0 0
vb_on b_on 0 0
vh_smp h_smp 0 0
va_smp a_smp 0 0
vb_smp b_smp 0 0
vcmp_on cmp_on 0 0
vcmp_rst cmp_rst 0 {vdd}
vcmp_strobe cmp_strobe 0 0

* HELD GATES
* A held memory gate has no DC path, so while its cell holds it is tied to a source at the
* voltage it sampled through 1 MOhm made of a controlled source, which adds no noise. Above
* about 160 kHz the gate floats on its own capacitance. While the cell samples, the tie is cut
* (gain 0). Top-level elements reach the gates by their hierarchical names.
ghold_h xcore.xh.g hold_h xcore.xh.g hold_h 0
ghold_a xcore.xa.g hold_a xcore.xa.g hold_a 0
ghold_b xcore.xb.g hold_b xcore.xb.g hold_b 0
vhold_h hold_h 0 0
vhold_a hold_a 0 0
vhold_b hold_b 0 0

* DEVICE UNDER TEST
* vcmp_meter reads the current into the comparator.
vcmp_meter bus cmpin 0
xcore vdd 0 vin vref bus cmpin
+ in_on ref_on ped_on h_on a_on b_on h_smp a_smp b_smp cmp_on cmp_rst cmp_strobe cmp adc8_core

* CONTROL
* Each configuration is the static state of one phase at mid-scale input, reached in the
* sequencer's order so that every held gate keeps the voltage it sampled. A cell that is parked
* and holds nothing yet samples on VPARK, so its gate is defined.
*
* Sampling noise: .noise output v(gate of the sampling cell), input iprobe, integrated from
* 100 Hz to 10 GHz. The loop of the sampling cell rolls the noise off below 1 GHz, and 100 Hz is
* the bin width of a 1000-point record at 100 kS/s. The figure is the rms gate noise times the
* gm of the four memory devices, which is the error in the current the cell stores.
*
* Comparator noise: .noise output v(da, db), the preamplifier's outputs that the latch reads at
* the strobe, input iprobe, integrated over the same band. The preamplifier's own bandwidth
* limits it, and it is referred to the bus by the transimpedance at 100 Hz, which a settled
* input sees. The latch is held in reset here and is not included.
*
* Flicker noise above 100 Hz is part of every figure (4 to 12 % of the power at tt).
.control
set num_threads=1
let failed = 0
let tie = 1e-6
let on = vdd_level
let gate_h = 0
let gate_a = 0
let gate_b = 0
let hold_error = 0
let error = 0
let gm = 0
let rms = 0
let lowest = 0
let gain = 0
let transimpedance = 0
let cmp_input = 0
let value = 0
let current_na = vector(6)*0
let output_uv = vector(6)*0
let gm_us = vector(6)*0

foreach step 0 1 2 3 4 5
  * cycle 0 P3: input into A, H and B sample on VPARK
  if $step = 0
    alter vin_on dc = $&on
    alter va_on dc = $&on
    alter va_smp dc = $&on
    alter vh_smp dc = $&on
    alter vb_smp dc = $&on
    set output = v(xcore.xa.g)
  end
  * cycle 0 P4: H from A and the pedestal
  if $step = 1
    alter vin_on dc = 0
    alter va_smp dc = 0
    alter @ghold_a[gain] = $&tie
    alter vped_on dc = $&on
    alter vh_on dc = $&on
    set output = v(xcore.xh.g)
  end
  * bit 1 P1: A from H
  if $step = 2
    alter vped_on dc = 0
    alter vh_smp dc = 0
    alter @ghold_h[gain] = $&tie
    alter @ghold_a[gain] = 0
    alter va_smp dc = $&on
    set output = v(xcore.xa.g)
  end
  * bit 1 P2: B from H, A parked
  if $step = 3
    alter va_on dc = 0
    alter va_smp dc = 0
    alter @ghold_a[gain] = $&tie
    alter vb_on dc = $&on
    set output = v(xcore.xb.g)
  end
  * bit 1 P3: A, B and I_ref into the comparator, released from reset, H parked
  if $step = 4
    alter vh_on dc = 0
    alter vb_smp dc = 0
    alter @ghold_b[gain] = $&tie
    alter va_on dc = $&on
    alter vref_on dc = $&on
    alter vcmp_on dc = $&on
    alter vcmp_rst dc = 0
    set output = v(xcore.xcmp.da,xcore.xcmp.db)
  end
  * bit 1 P4 with b = 1: H from A, B and I_ref
  if $step = 5
    alter vcmp_on dc = 0
    alter vcmp_rst dc = $&on
    alter @ghold_h[gain] = 0
    alter vh_on dc = $&on
    alter vh_smp dc = $&on
    set output = v(xcore.xh.g)
  end
  alter vhold_h dc = $&gate_h
  alter vhold_a dc = $&gate_a
  alter vhold_b dc = $&gate_b

  noise $output iprobe dec 20 100 10G
  let const.rms = onoise_total
  setplot previous
  let const.lowest = vecmin(onoise_spectrum)
  let const.gain = onoise_spectrum[0]/inoise_spectrum[0]

  * operating point: gates that sample are kept for the phases that hold them
  setplot previous
  if @ghold_h[gain] = 0
    let const.gate_h = v(xcore.xh.g)
  else
    let error = abs(v(xcore.xh.g) - gate_h)
    if error > hold_error
      let const.hold_error = error
    end
  end
  if @ghold_a[gain] = 0
    let const.gate_a = v(xcore.xa.g)
  else
    let error = abs(v(xcore.xa.g) - gate_a)
    if error > hold_error
      let const.hold_error = error
    end
  end
  if @ghold_b[gain] = 0
    let const.gate_b = v(xcore.xb.g)
  else
    let error = abs(v(xcore.xb.g) - gate_b)
    if error > hold_error
      let const.hold_error = error
    end
  end

  * gm of the sampling cell's four memory devices
  if $step = 1 | $step = 5
    let const.gm = @m.xcore.xh.xmm1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xh.xmm2.msky130_fd_pr__nfet_01v8[gm]
    + + @m.xcore.xh.xmm3.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xh.xmm4.msky130_fd_pr__nfet_01v8[gm]
  end
  if $step = 0 | $step = 2
    let const.gm = @m.xcore.xa.xmm1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xa.xmm2.msky130_fd_pr__nfet_01v8[gm]
    + + @m.xcore.xa.xmm3.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xa.xmm4.msky130_fd_pr__nfet_01v8[gm]
  end
  if $step = 3
    let const.gm = @m.xcore.xb.xmm1.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xb.xmm2.msky130_fd_pr__nfet_01v8[gm]
    + + @m.xcore.xb.xmm3.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xb.xmm4.msky130_fd_pr__nfet_01v8[gm]
  end
  if $step = 4
    let const.gm = 1/gain
    let const.transimpedance = gain
    let const.cmp_input = i(vcmp_meter)
  end

  * nan, or a spectrum at or below zero from a device with negative noise, voids the run
  if lowest > 0 & rms > 0 & rms < 1 & gm > 0
    let const.current_na[$step] = rms*gm*1e9
    let const.output_uv[$step] = rms*1e6
    let const.gm_us[$step] = gm*1e6
  else
    let const.failed = 1
    break
  end
end

* A held gate more than 1 mV off its sampled voltage would no longer be the same state.
if hold_error > 1m
  let const.failed = 1
end

if failed = 1
  echo "noise: a run gave no valid result or a held gate moved, no figures"
else
  let value = current_na[0]
  echo "noise_sample_in_na = $&value"
  let value = current_na[1]
  echo "noise_sample_pedestal_na = $&value"
  let value = current_na[2]
  echo "noise_sample_copy_na = $&value"
  let value = current_na[3]
  echo "noise_sample_copy_b_na = $&value"
  let value = current_na[5]
  echo "noise_sample_hold_na = $&value"
  let value = current_na[4]
  echo "noise_cmp_na = $&value"
  let value = output_uv[0]
  echo "gate_in_uv = $&value"
  let value = output_uv[1]
  echo "gate_pedestal_uv = $&value"
  let value = output_uv[2]
  echo "gate_copy_uv = $&value"
  let value = output_uv[3]
  echo "gate_copy_b_uv = $&value"
  let value = output_uv[5]
  echo "gate_hold_uv = $&value"
  let value = gm_us[0]
  echo "gm_in_us = $&value"
  let value = gm_us[1]
  echo "gm_pedestal_us = $&value"
  let value = gm_us[2]
  echo "gm_copy_us = $&value"
  let value = gm_us[3]
  echo "gm_copy_b_us = $&value"
  let value = gm_us[5]
  echo "gm_hold_us = $&value"
  let value = output_uv[4]*1e-3
  echo "cmp_output_mv = $&value"
  let value = transimpedance*1e-6
  echo "cmp_transimpedance_mohm = $&value"
  let value = cmp_input*1e9
  echo "cmp_input_na = $&value"
  let value = hold_error*1e6
  echo "hold_error_uv = $&value"
end
.endc
.end
