adc8 comparator offset after real P2 to P3 transitions

* OPTIONS
* Steps are held to 3 ns. Against 1 ns this moved tt sample 1 by 0.24 nA and saved a fifth of
* the CPU time.
.options reltol=1e-4

.include $ROOT/benches/cmp_bus.inc
.csparam t_stop={t_stop}
.csparam t_strobe={t_strobe}
.csparam vdd_cs={vdd}

* CONTROL
* Every run is one compare phase with one strobe, and its decision is filed against the input
* current measured over the 20 ns before the strobe, since the held cells and the bus take part
* of any change in the fixture. The first run after r = 0 has no fixture current, and the
* first after r = I_ref starts from the threshold found after r = 0. The held cells move the
* input by some hundred nA between the two states, so the second run of each aims again from
* the current that the first one measured. Later runs step from the last decision, 8 nA first and twice as far each time, until the decision flips,
* and then bisect to 5 nA. A run left undecided 25 ns after the strobe inside the bracket is
* taken as the threshold itself.
.control
set num_threads=1
save v(out) v(xcmp.oa) v(xcmp.ob) i(vprobe)
let offsets = vector(2)
let valid = 0
let t_avg_from = $&t_strobe - 20n
let t_avg_to = $&t_strobe
let t_check = $&t_stop
let low_vdd = 0.1*$&vdd_cs
let high_vdd = 0.9*$&vdd_cs
let resolution = 5n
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
    tran 1n $&t_stop 0 3n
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

  * the bracket must be closed and hold any undecided run. Two decisions may cross by less
  * than the resolution, because the current averaged before the strobe is not all the
  * comparator sees; a wider crossing is no threshold.
  if have_lo + have_hi = 2
    if abs(hi - lo) < resolution
      let offsets[previous] = threshold
      let valid = valid + 1
    end
    if hi - lo >= resolution
      if undecided = 1
        if threshold > lo
          if threshold < hi
            let offsets[previous] = threshold
            let valid = valid + 1
          end
        end
      end
    end
  end
  let d_start = d_last + (threshold - i_last)/slope
  let target_start = threshold
  let previous = previous + 1
end

if valid = 2
  let worst = offsets[0]
  if abs(offsets[1]) > abs(offsets[0])
    let worst = offsets[1]
  end
  let offset_na = worst*1e9
  let offset_zero = offsets[0]*1e9
  let offset_full = offsets[1]*1e9
  echo "offset_na = $&offset_na"
  echo "offset_zero_na = $&offset_zero"
  echo "offset_full_na = $&offset_full"
else
  echo "cmp_ofs: a threshold was bracketed for $&valid of 2 previous states"
end
.endc
.end
