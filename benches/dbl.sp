adc8 doubling over the residue range, through the whole core

* OPTIONS
* The local slope must resolve a few tenths of a nA. With reltol at 1e-4 the figures moved by
* up to 0.02% with the step size alone, so the tolerance is tightened here and the step held to
* 1 ns, where half the step or a ten times tighter tolerance moves them by 0.002% at most.
.options reltol=1e-5

* PARAMETERS
* The residue comes from the real front end, VIN = 0.08 V + level * 0.64 V, and each run
* reads it back from H, so the bench needs no ideal current anywhere.
.param t0=250n
.param level=0 bit=1
* Residues are taken in steps of stride eighths of I_ref. The row needs every eighth; the model's
* fit runs the deck with a stride of 2.
.param stride=1
.csparam stride={stride}
.param v_zero=0.08 v_span=0.64
.param vin_level={v_zero+level*v_span}
.csparam period={period}
.csparam half={half}
.csparam t0={t0}
.csparam window=50n

.include $ROOT/benches/core_phases.inc

* PHASES
* 0 input into A, 1 A and pedestal into H, 2 H into the meter (r), 3 A from H, 4 B from H,
* 5 A, B and I_ref into the meter (I_ref - 2r), 6 H from A, B and bit*I_ref, 7 A from H,
* 8 A into the meter (2r - bit*I_ref), 9 I_ref into the meter.
* The reference is steered as the sequencer steers it: onto the bus with the compare phase,
* kept there into P4 when bit = 1 and parked at P4 when bit = 0.
xin_on in_on phase_control s1=0
xped_on ped_on phase_control s1=1
xref_on ref_on phase_control s1=5 w1={1+bit} s2=9
xh_on h_on phase_control s1=1 w1=4 s2=6 w2=2
xh_smp h_smp phase_control level0=1 s1=1 w1=0.5 s2=6 w2=0.5
xa_on a_on phase_control s1=0 w1=2 s2=3 s3=5 w3=4
xa_smp a_smp phase_control level0=1 s1=0 w1=0.5 s2=3 w2=0.5 s3=7 w3=0.5
xb_on b_on phase_control s1=4 w1=3
xb_smp b_smp phase_control level0=1 s1=4 w1=0.5
xmeter_on meter_on phase_control s1=2 s2=5 s3=8 w3=2

* CONTROL
.control
set num_threads=1
save bus i(vammeter)
let sentinel = -1e30
let failed = 0
let i_ref_measured = sentinel
let bus_low = 10
let bus_high = -10
let t_stop = t0 + 10*period
echo "case,residue,measured,ideal" > dbl.csv

foreach bit 1 0
  foreach step 0 1 2 3 4 5 6 7 8
    let level = $step/8
    * With b = 0 the new residue 2r leaves the cell's range above r = I_ref/2. Skipped steps
    * are guarded, because ngspice's continue leaves a nested foreach altogether.
    let skipped = $step - stride*floor($step/stride)
    if $bit = 0 & $step > 4
      let skipped = 1
    end
    if skipped = 0
      alterparam level = $&level
      alterparam bit = $bit
      reset
      tran 0.5n $&t_stop 0 1n
      let residue = sentinel
      let doubled = sentinel
      let stored = sentinel
      let i_ref_run = sentinel
      let t_from = t0 + 2*period + half - window
      let t_to = t0 + 2*period + half
      meas tran residue avg i(vammeter) from=$&t_from to=$&t_to
      let t_from = t0 + 5*period + half - window
      let t_to = t0 + 5*period + half
      meas tran doubled avg i(vammeter) from=$&t_from to=$&t_to
      let t_from = t0 + 8*period + half - window
      let t_to = t0 + 8*period + half
      meas tran stored avg i(vammeter) from=$&t_from to=$&t_to
      let t_from = t0 + 9*period + half - window
      let t_to = t0 + 9*period + half
      meas tran i_ref_run avg i(vammeter) from=$&t_from to=$&t_to
      if residue = sentinel | doubled = sentinel | stored = sentinel | i_ref_run = sentinel
        let const.failed = 1
        break
      end
      let const.i_ref_measured = i_ref_run
      let doubled = i_ref_run - doubled
      let stored = -stored
      let twice = 2*residue
      let remainder = twice - $bit*i_ref_run
      if $bit = 1
        echo "doubled,$&residue,$&doubled,$&twice" >> dbl.csv
        echo "stored_b1,$&residue,$&stored,$&remainder" >> dbl.csv
      else
        echo "stored_b0,$&residue,$&stored,$&remainder" >> dbl.csv
      end
      foreach phase 0 1 3 4 6 7
        let t_sample = t0 + $phase*period + half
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
  end
  if failed = 1
    break
  end
end

if failed = 1
  echo "dbl: a measure failed, no figures"
  shell rm -f dbl.csv
else
  let i_ref_ua = i_ref_measured*1e6
  echo "i_ref_ua = $&i_ref_ua"
  echo "bus_sample_min_v = $&bus_low"
  echo "bus_sample_max_v = $&bus_high"
end
.endc
.end
