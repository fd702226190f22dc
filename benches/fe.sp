adc8 offset and gain from VIN to the first residue, with the comparator's threshold

* PARAMETERS
* Bench-driven phases, one per 250 ns, with the gate switch closed for the first half:
* idle, input into A, A and pedestal into H, H into A, H into B,
* A + B + I_ref into the meter, I_ref alone into the meter.
.param period=250n
.param edge=2n
.param half={period/2}
.param vref_level=0.64
.param vin_low=0.12
.param vin_high=0.68
.param meter_level=0.85
.param t_settle=2u
.param t_sequence={8*period}
.param t_second={t_settle+t_sequence+1u}
.param t_compare_start={t_second+t_sequence}
.param compare_cycle={3*period}
.param t_stop={t_compare_start+10*compare_cycle}
.csparam t_stop={t_stop}
.csparam t_compare_start={t_compare_start}
.csparam compare_cycle={compare_cycle}
.csparam t_first={t_settle}
.csparam t_second={t_second}
.csparam period_cs={period}
.csparam vdd_cs={vdd}

.include $ROOT/spice/vi_in.sp
.include $ROOT/spice/vi_ref.sp
.include $ROOT/spice/adc8_core.sp

* SUPPLY
vsupply vdd 0 {vdd}

* STIMULUS
vinput insrc 0 pwl(0 {vin_low} {t_second-0.8u} {vin_low} {t_second-0.7u} {vin_high})
rinput insrc vin 1k
vreference refsrc 0 {vref_level}
rreference refsrc vref 1k

* PHASE CONTROLS
* Up to three windows a control, repeated in both front-end sequences. A window starts at phase s,
* lasts w periods (0.5 for a gate switch) and is present when a is 1. Windows come in order
* of s, and unused ones sit at the end of the sequence with a = 0.
.subckt fe_control out s1=1 w1=1 a1=1 s2=7 w2=0.25 a2=0 s3=7.5 w3=0.25 a3=0
vcontrol src 0 pwl(0 0
+ {t_settle+s1*period} 0 {t_settle+s1*period+edge} {a1*vdd}
+ {t_settle+(s1+w1)*period} {a1*vdd} {t_settle+(s1+w1)*period+edge} 0
+ {t_settle+s2*period+3*edge} 0 {t_settle+s2*period+4*edge} {a2*vdd}
+ {t_settle+(s2+w2)*period+3*edge} {a2*vdd} {t_settle+(s2+w2)*period+4*edge} 0
+ {t_settle+s3*period+6*edge} 0 {t_settle+s3*period+7*edge} {a3*vdd}
+ {t_settle+(s3+w3)*period+6*edge} {a3*vdd} {t_settle+(s3+w3)*period+7*edge} 0
+ {t_second+s1*period} 0 {t_second+s1*period+edge} {a1*vdd}
+ {t_second+(s1+w1)*period} {a1*vdd} {t_second+(s1+w1)*period+edge} 0
+ {t_second+s2*period+3*edge} 0 {t_second+s2*period+4*edge} {a2*vdd}
+ {t_second+(s2+w2)*period+3*edge} {a2*vdd} {t_second+(s2+w2)*period+4*edge} 0
+ {t_second+s3*period+6*edge} 0 {t_second+s3*period+7*edge} {a3*vdd}
+ {t_second+(s3+w3)*period+6*edge} {a3*vdd} {t_second+(s3+w3)*period+7*edge} 0)
rcontrol src out 50
.ends
xin_on in_on fe_control s1=1
xped_on ped_on fe_control s1=2
xa_on a_on_fe fe_control s1=1 w1=3 s2=5 w2=1 a2=1
xa_smp a_smp_fe fe_control s1=1 w1=0.5 s2=3 w2=0.5 a2=1
xh_on h_on fe_control s1=2 w1=3
xh_smp h_smp fe_control s1=2 w1=0.5
xb_on b_on_fe fe_control s1=4 w1=2
xb_smp b_smp_fe fe_control s1=4 w1=0.5
xref_on ref_on fe_control s1=5 w1=2
xmeter_on meter_on fe_control s1=5 w1=2

* COMPARATOR THRESHOLD CONTROLS
* After both front-end sequences come ten compare cycles of three phases: A samples the
* fixture's previous residue, B samples it, then A, B and the comparator share the bus and the
* fixture adds 2 r and a test current. A window of a cycle starts at phase s and ends at phase
* e, and the waveform repeats every cycle from t_compare_start. Its source sits in series with
* the front-end control, which is steady by then.
.subckt compare_control out front s=0 e=1 a=1
vcycle out front pwl(0 0 {s*period+1n} 0 {s*period+1n+edge} {a*vdd} {e*period} {a*vdd}
+ {e*period+edge} 0 {compare_cycle} 0) r=0 td={t_compare_start}
.ends
xa_on_sample a_on a_on_joined compare_control s=0 e=1
xa_on_compare a_on_joined a_on_fe compare_control s=2 e=2.98
xa_smp_compare a_smp a_smp_fe compare_control s=0.016 e=0.5
xb_on_compare b_on b_on_fe compare_control s=1 e=2.98
xb_smp_compare b_smp b_smp_fe compare_control s=1.016 e=1.5
* A preset decision in the first 80 ns leaves the comparator's output latch defined, which the
* operating point does not.
vcmp_on_front cmp_on_front 0 pwl(0 {vdd} 80n {vdd} 82n 0)
xcmp_on_compare cmp_on cmp_on_front compare_control s=2.004 e=2.98
* The reset is released only in each compare phase, with the comparator on the bus.
vcmp_rst_front cmp_rst_front 0 pwl(0 0 80n 0 82n {vdd})
xcmp_rst_compare cmp_rst cmp_rst_front compare_control s=2 e=2.98 a=-1
vcmp_strobe_front cmp_strobe_front 0 pwl(0 0 40n 0 42n {vdd} 80n {vdd} 82n 0)
xcmp_strobe_compare cmp_strobe cmp_strobe_front compare_control s=2.5 e=2.98

* THRESHOLD FIXTURE
* The previous residue is I_ref/2, the one every decision near its threshold follows. The test
* current steps from -90 to +90 nA over the ten cycles. A and B's copy errors move the whole
* window at the comparator by up to 50 nA in a mismatch sample, so a narrower one can miss
* the threshold (tt sample 19 did at 12.5 nA steps). The 20 nA step adds at most 0.1 LSB to
* the offset figure. I_ref for the fixture comes from
* 0.64 V across a 25 kOhm res_high_po of the core's size; each decision is filed against the
* current measured at the comparator, so the fixture need only be close.
.param test_step=20n
vscale scale_top 0 {vref_level}
vscale_meter scale_top scale_mid 0
xrscale scale_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=108
* The fixture starts after A has joined the bus and ends before A and B leave it, because the
* bus has no other DC path then.
vshape_sample shape_sample 0 pwl(0 0 4n 0 {4n+edge} 1 {2*period} 1 {2*period+edge} 0
+ {compare_cycle} 0) r=0 td={t_compare_start}
vshape_compare shape_compare 0 pwl(0 0 {2*period} 0 {2*period+edge} 1 {2.9*period} 1
+ {2.9*period+edge} 0 {compare_cycle} 0) r=0 td={t_compare_start}
vtest test 0 pwl(0 {-4.5*test_step}
+ {t_compare_start+1*compare_cycle} {-4.5*test_step} {t_compare_start+1*compare_cycle+edge} {-3.5*test_step}
+ {t_compare_start+2*compare_cycle} {-3.5*test_step} {t_compare_start+2*compare_cycle+edge} {-2.5*test_step}
+ {t_compare_start+3*compare_cycle} {-2.5*test_step} {t_compare_start+3*compare_cycle+edge} {-1.5*test_step}
+ {t_compare_start+4*compare_cycle} {-1.5*test_step} {t_compare_start+4*compare_cycle+edge} {-0.5*test_step}
+ {t_compare_start+5*compare_cycle} {-0.5*test_step} {t_compare_start+5*compare_cycle+edge} {0.5*test_step}
+ {t_compare_start+6*compare_cycle} {0.5*test_step} {t_compare_start+6*compare_cycle+edge} {1.5*test_step}
+ {t_compare_start+7*compare_cycle} {1.5*test_step} {t_compare_start+7*compare_cycle+edge} {2.5*test_step}
+ {t_compare_start+8*compare_cycle} {2.5*test_step} {t_compare_start+8*compare_cycle+edge} {3.5*test_step}
+ {t_compare_start+9*compare_cycle} {3.5*test_step} {t_compare_start+9*compare_cycle+edge} {4.5*test_step})
vshape_preset shape_preset 0 pwl(0 0 8n 0 10n 1 80n 1 82n 0)
bfix 0 bus i=-2u*v(shape_preset) + 0.5*i(vscale_meter)*(v(shape_sample) + 2*v(shape_compare))
+ + v(test)*v(shape_compare)

* DEVICE UNDER TEST
xcore vdd 0 vin vref bus cmpin
+ in_on ref_on ped_on h_on a_on b_on h_smp a_smp b_smp cmp_on cmp_rst cmp_strobe cmp adc8_core
vprobe bus cmpin 0

* METER
* The comparator takes only a few uA in reset, against up to 2 I_ref here, so it stays off
* the bus in the front-end sequences and a kit transmission gate into a source near its trip
* point reads the currents.
xmeter_inverter_p meter_off meter_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_inverter_n meter_off meter_on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeter_n bus meter_on meter_in 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmeter_p bus meter_off meter_in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vammeter meter_in meter_level 0
vmeter meter_level 0 {meter_level}

* CONTROL
* The front end gives the first residue against I_ref at both inputs. The comparator's
* threshold lies between the highest current decided below it (CMP high) and the lowest
* decided above it, and it shifts every bit's decision, so it adds to the offset as
* threshold / (I_ref/256). The first cycle follows no compare phase, so its current can land
* out of order, and the cycles are sorted by their currents, not taken in turn. A cycle whose
* current lies within a fraction of a nA of the threshold can leave the latch undecided 25 ns
* after the strobe; one such cycle inside the bracket is taken as the threshold itself. Two
* decisions may cross by less than 2 nA, because the current averaged before the strobe is not
* all that the latch sees.
.control
set num_threads=1
save i(vammeter) i(vprobe) v(cmp)
* Steps are held to 3 ns. Against 1 ns this moved tt sample 19 by 0.007 LSB in offset and
* 0.002 % in gain, and saved a quarter of the CPU time.
tran 1n $&t_stop 0 3n
let sentinel = -1e30
let failed = 0
let sum_low = sentinel
let ref_low = sentinel
let sum_high = sentinel
let ref_high = sentinel
let t_a = $&t_first + 5.6*$&period_cs
let t_b = $&t_first + 5.95*$&period_cs
let t_c = $&t_first + 6.6*$&period_cs
let t_d = $&t_first + 6.95*$&period_cs
meas tran sum_low avg i(vammeter) from=$&t_a to=$&t_b
meas tran ref_low avg i(vammeter) from=$&t_c to=$&t_d
let t_a = $&t_second + 5.6*$&period_cs
let t_b = $&t_second + 5.95*$&period_cs
let t_c = $&t_second + 6.6*$&period_cs
let t_d = $&t_second + 6.95*$&period_cs
meas tran sum_high avg i(vammeter) from=$&t_a to=$&t_b
meas tran ref_high avg i(vammeter) from=$&t_c to=$&t_d
let front_failed = 0
if sum_low = sentinel | ref_low = sentinel | sum_high = sentinel | ref_high = sentinel
  let front_failed = 1
end

* THRESHOLD
let currents = vector(10)
let decisions = vector(10)
let high_level = 0.9*$&vdd_cs
let low_level = 0.1*$&vdd_cs
let undecided = 0
let undecided_current = sentinel
let cycle = 0
while cycle < 10
  let t_strobe = $&t_compare_start + cycle*$&compare_cycle + 2.5*$&period_cs
  let t_from = t_strobe - 20n
  let t_check = t_strobe + 25n
  let i_cycle = sentinel
  let out_cycle = sentinel
  meas tran i_cycle avg i(vprobe) from=$&t_from to=$&t_strobe
  meas tran out_cycle find v(cmp) at=$&t_check
  if i_cycle = sentinel | out_cycle = sentinel
    let failed = 1
  end
  let currents[cycle] = i_cycle
  let decisions[cycle] = -1
  if out_cycle > high_level
    let decisions[cycle] = 1
  end
  if out_cycle < low_level
    let decisions[cycle] = 0
  end
  if decisions[cycle] < 0
    echo "fe: compare cycle $&cycle left CMP at $&out_cycle V, undecided"
    let undecided = undecided + 1
    let undecided_current = i_cycle
  end
  let cycle = cycle + 1
end
let highest_below = -1
let lowest_above = 1
let below = 0
let above = 0
let cycle = 0
while cycle < 10
  if decisions[cycle] = 1
    let below = below + 1
    if currents[cycle] > highest_below
      let highest_below = currents[cycle]
    end
  end
  if decisions[cycle] = 0
    let above = above + 1
    if currents[cycle] < lowest_above
      let lowest_above = currents[cycle]
    end
  end
  let cycle = cycle + 1
end
let threshold = sentinel
if below = 0 | above = 0
  echo "fe: every compare cycle decided the same way, no threshold within the test currents"
  let failed = 1
else
  if highest_below - lowest_above >= 2n
    echo "fe: a current decided above the threshold lies below one decided under it"
    let failed = 1
  else
    let threshold = 0.5*(highest_below + lowest_above)
  end
end
if undecided > 1
  echo "fe: $&undecided compare cycles undecided"
  let failed = 1
end
if undecided = 1 & failed = 0
  if undecided_current > highest_below & undecided_current < lowest_above
    let threshold = undecided_current
  else
    echo "fe: the undecided cycle lies outside the bracket"
    let failed = 1
  end
end

* The front end's figures stand without the threshold, and the model reads them alone.
if front_failed = 1
  echo "fe: a front-end measure failed, no figures"
else
  let i_ref = 0.5*(ref_low + ref_high)
  let x_low = 256*(ref_low - sum_low)/(2*ref_low)
  let x_high = 256*(ref_high - sum_high)/(2*ref_high)
  let gain = (x_high - x_low)/224
  let gain_err_pct = (gain - 1)*100
  let front_offset = x_low/gain - 16
  let i_ref_ua = i_ref*1e6
  echo "i_ref_ua = $&i_ref_ua"
  echo "x_low_lsb = $&x_low"
  echo "x_high_lsb = $&x_high"
  echo "front_offset_lsb = $&front_offset"
  echo "gain_err_pct = $&gain_err_pct"
  if failed = 1
    echo "fe: no comparator threshold, so no offset figure"
  else
    let comparator_offset = threshold/(i_ref/256)
    let offset_lsb = front_offset + comparator_offset
    let threshold_na = threshold*1e9
    echo "threshold_na = $&threshold_na"
    echo "offset_lsb = $&offset_lsb"
  end
end
.endc
.end
