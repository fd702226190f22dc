#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/crossings
slots=${JOBS:-4}  # simulations at once
corners="ss_cold_res_low ff_hot_low_vdd"

# BENCHES AND THEIR FIGURES
benches="vi_in_pm vi_ref_pm si_pm cmp_pm bias_pm cmp_t bias_up droop"
declare -A figures=(
  [vi_in_pm]="pm_deg"
  [vi_ref_pm]="pm_deg"
  [si_pm]="pm_deg"
  [cmp_pm]="pm_deg"
  [bias_pm]="pm_deg"
  [cmp_t]="t_decide_ns"
  [bias_up]="t_ramp5us_us t_forced_us t_ramp10ms_us t_us"
  [droop]="droop_copy_na droop_h_na"
)
declare -A block=(
  [vi_in_pm]="vi_in" [vi_ref_pm]="vi_ref" [si_pm]="si_cell" [cmp_pm]="comp"
  [bias_pm]="bias" [cmp_t]="comp" [bias_up]="bias" [droop]="park"
)

# The input loop's row holds at both ends of the input range, so its bench runs at each end.
declare -A sweep=([vi_in_pm]="--at vin=0.08,0.72")
declare -A points=([vi_in_pm]=2)

# benches named on the command line, else all of them
if [ $# -gt 0 ]; then
  benches="$*"
fi
for bench in $benches; do
  if [ -z "${figures[$bench]:-}" ]; then
    echo "crossings: unknown bench $bench" >&2
    exit 2
  fi
done
mkdir -p "$out"

# RUNS
run() {
  local bench=$1 corner=$2
  local name=$bench.$corner
  rm -rf "$out/$name" "$out/$name.status" "$out/$name.time"
  /usr/bin/time -f '%U %S' -o "$out/$name.time" \
    signoff sim "$config" "$bench" --corner "$corner" ${sweep[$bench]:-} -j 1 --out "$out/$name" \
    >"$out/$name.log" 2>&1
  echo $? >"$out/$name.status"
}

# Longest first, so that cmp_t does not start last and set the wall time alone.
started=$(date -u '+%Y-%m-%d %H:%M UTC')
for bench in cmp_t bias_up droop vi_ref_pm si_pm vi_in_pm cmp_pm bias_pm; do
  if ! [[ " $benches " == *" $bench "* ]]; then
    continue
  fi
  for corner in $corners; do
    while [ "$(jobs -rp | wc -l)" -ge "$slots" ]; do
      wait -n
    done
    echo "crossings: $bench at $corner"
    run "$bench" "$corner" &
  done
done
wait

# FIGURES
# A run counts only if signoff sim exited 0 and every point printed every figure as a number.
summary=$out/figures.txt
failed=0
{
  echo "crossings run started $started on $(git rev-parse --short HEAD 2>/dev/null || echo unknown)"
  printf '%-8s %-10s %-28s %-14s %12s %8s\n' block bench point figure value cpu_s
  for bench in $benches; do
    for corner in $corners; do
      name=$bench.$corner
      cpu=$(tail -n 1 "$out/$name.time" 2>/dev/null | awk 'NF == 2 {printf "%.1f", $1 + $2}')
      code=$(cat "$out/$name.status" 2>/dev/null || echo none)
      if [ "$code" != 0 ]; then
        echo "FAIL $bench at $corner: signoff sim exited $code, see $out/$name.log"
        failed=1
      fi
      logs=$(find "$out/$name/spec/$bench" -name run.log 2>/dev/null | sort)
      count=$(echo "$logs" | grep -c . || true)
      if [ "$count" -ne "${points[$bench]:-1}" ]; then
        echo "FAIL $bench at $corner: $count of ${points[$bench]:-1} runs left a log"
        failed=1
      fi
      for log in $logs; do
        point=$(basename "$(dirname "$log")")
        for figure in ${figures[$bench]}; do
          value=$(awk -v name="$figure" '$1 == name && $2 == "=" {value = $3} END {print value}' "$log")
          if ! [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
            echo "FAIL $bench at $point: no figure $figure in $log"
            failed=1
            value=missing
          fi
          printf '%-8s %-10s %-28s %-14s %12s %8s\n' "${block[$bench]}" "$bench" "$point" "$figure" \
            "$value" "${cpu:-none}"
        done
      done
    done
  done
} >"$summary"

cat "$summary"
exit $failed
