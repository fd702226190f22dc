adc8 comparator decision time at 50 nA overdrive after real P2 to P3 transitions

* OPTIONS
.options reltol=1e-4

.include $ROOT/benches/cmp_bus.inc
.csparam t_stop={t_stop}
.csparam t_strobe={t_strobe}
.csparam t_compare={t_compare}
.csparam vdd_cs={vdd}

* CONTROL
* For each previous state the threshold is bracketed to 10 nA in input current measured before
* the strobe, as in cmp_ofs. The compare phase then runs 50 nA inside each end of the bracket
* with OUT preset to the wrong level, so the overdrive is between 40 and 50 nA. A run counts only
* if OUT crosses to the right level, and a slow one still gives its time.
.control
set num_threads=1
save v(out) v(xcmp.oa) v(xcmp.ob) i(vprobe)
let t_avg_from = $&t_strobe - 20n
let t_avg_to = $&t_strobe
let t_check = $&t_stop
let t_long = $&t_strobe + 100n
let low_vdd = 0.1*$&vdd_cs
let high_vdd = 0.9*$&vdd_cs
let resolution = 10n
let overdrive = 50n
let worst = 0
let timed = 0
let d_start = 0
let target_start = 0
let slope = 1
let previous = 0
while previous < 2
  alterparam level = $&previous
  let slope = 1
  let have_lo = 0
  let have_hi = 0
  let lo = 0
  let hi = 0
  let undecided = 0
  let threshold = 0
  let step = 8n
  let d_last = 0
  let i_last = 0
  let delta_now = d_start
  let target = target_start
  let run = 0
  let finished = 0
  while finished = 0

    * next target current
    if run > 0
      let stepping = 1
      if have_lo + have_hi = 2
        if hi - lo < 4*resolution
          let stepping = 0
          let target = (lo + hi)/2
        end
      end
      if stepping = 1
        if run = 1
          let target = target_start
        else
          let upward = have_lo
          if have_lo + have_hi = 2
            let upward = last_up
          end
          if upward = 1
            let target = lo + step
          else
            let target = hi - step
          end
          let step = 2*step
        end
        if have_lo + have_hi = 2
          if abs(target - i_last) > (hi - lo)/2
            let target = (lo + hi)/2
          end
        end
      end
      let delta_now = d_last + (target - i_last)/slope
    end

    * preset OUT to the level it must leave
    let preset = -2u
    if target < 0
      let preset = 2u
    end
    alterparam delta = $&delta_now
    alterparam ipre = $&preset
    reset
    tran 1n $&t_stop
    meas tran out_end find v(out) at=$&t_check
    meas tran oa_end find v(xcmp.oa) at=$&t_check
    meas tran ob_end find v(xcmp.ob) at=$&t_check
    meas tran i_in avg i(vprobe) from=$&t_avg_from to=$&t_avg_to

    * results move to the constant plot before the run is dropped
    set run_plot = $curplot
    setplot const
    let out_now = {$run_plot}.out_end
    let oa_now = {$run_plot}.oa_end
    let ob_now = {$run_plot}.ob_end
    let i_now = {$run_plot}.i_in
    destroy $run_plot
    echo "previous level $&previous, run $&run: delta $&delta_now A, input $&i_now A, OUT $&out_now V"

    * OUT high means the input is below the threshold
    let decided = 0
    let last_up = 0
    if out_now > high_vdd
      if oa_now > high_vdd
        if ob_now < low_vdd
          let decided = 1
          let last_up = 1
          if have_lo = 0
            let lo = i_now
          end
          if i_now > lo
            let lo = i_now
          end
          let have_lo = 1
        end
      end
    end
    if out_now < low_vdd
      if ob_now > high_vdd
        if oa_now < low_vdd
          let decided = 1
          if have_hi = 0
            let hi = i_now
          end
          if i_now < hi
            let hi = i_now
          end
          let have_hi = 1
        end
      end
    end

    if run > 0
      if abs(delta_now - d_last) > 20n
        let slope = (i_now - i_last)/(delta_now - d_last)
        if slope < 0.3
          let slope = 0.3
        end
        if slope > 1.5
          let slope = 1.5
        end
      end
    end
    let d_last = delta_now
    let i_last = i_now
    let run = run + 1

    if decided = 0
      let undecided = 1
      let threshold = i_now
      let finished = 1
    end
    if have_lo + have_hi = 2
      if hi - lo < resolution
        let threshold = (lo + hi)/2
        let finished = 1
      end
    end
    if run >= 12
      let finished = 1
    end
  end


  * both ends must be decided, and an undecided run sits at the threshold. The two ends may
  * cross by less than the resolution, as in cmp_ofs.
  let bracketed = 0
  if have_lo + have_hi = 2
    if abs(hi - lo) < resolution
      let bracketed = 1
    end
  end
  if undecided = 1
    let lo = threshold
    let hi = threshold
    let bracketed = 1
  end

  let threshold = (lo + hi)/2
  let d_start = d_last + (threshold - i_last)/slope
  let target_start = threshold

  * OUT must rise below the bracket and fall above it
  let side = 0
  while side < 2
    let edge_level = high_vdd
    let target = hi - overdrive
    let preset = 2u
    if side = 1
      let edge_level = low_vdd
      let target = lo + overdrive
      let preset = -2u
    end
    let tries = 0
    let aimed = 0
    while aimed = 0
      let delta_now = d_last + (target - i_last)/slope
      alterparam delta = $&delta_now
      alterparam ipre = $&preset
      reset
      tran 1n $&t_long
      meas tran out_end find v(out) at=$&t_long
      meas tran i_in avg i(vprobe) from=$&t_avg_from to=$&t_avg_to
      let t_now = 0
      let crossed = 0
      if side = 0
        if out_end > high_vdd
          meas tran t_edge when v(out)=$&edge_level rise=1 from=$&t_avg_to
          let t_now = t_edge
          let crossed = 1
        end
      else
        if out_end < low_vdd
          meas tran t_edge when v(out)=$&edge_level fall=1 from=$&t_avg_to
          let t_now = t_edge
          let crossed = 1
        end
      end
      set run_plot = $curplot
      setplot const
      let i_now = {$run_plot}.i_in
      let t_now = {$run_plot}.t_now
      let crossed = {$run_plot}.crossed
      destroy $run_plot
      if t_now < $&t_strobe
        let crossed = 0
      end
      if abs(delta_now - d_last) > 20n
        let slope = (i_now - i_last)/(delta_now - d_last)
        if slope < 0.3
          let slope = 0.3
        end
        if slope > 1.5
          let slope = 1.5
        end
      end
      let d_last = delta_now
      let i_last = i_now
      let tries = tries + 1

      * the overdrive against the far end of the bracket must not pass 50 nA by more than 2 nA
      let far_end = hi - i_now
      if side = 1
        let far_end = i_now - lo
      end
      if far_end < overdrive + 2n
        let aimed = 1
      end
      if tries >= 3
        let aimed = 1
        let bracketed = 0
      end
    end
    let t_decide = t_now - $&t_compare
    echo "previous level $&previous, side $&side: input $&i_now A, overdrive up to $&far_end A, decided after $&t_decide s"
    if bracketed = 1
      if crossed = 1
        let timed = timed + 1
        if t_decide > worst
          let worst = t_decide
        end
      end
    end
    let side = side + 1
  end
  let previous = previous + 1
end

if timed = 4
  let t_decide_ns = worst*1e9
  echo "t_decide_ns = $&t_decide_ns"
else
  echo "cmp_t: $&timed of 4 decisions were bracketed and made with the right sign"
end
.endc
.end
