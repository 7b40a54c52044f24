#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the ranges, once, outside CI
set -u
config=signoff/crossings/crossings.toml
out=build/crossings
jobs=${JOBS:-4}

# supply and temperature crossings: every block
range_benches="bias bias_startup headroom loops psrr follower bufferloop leakage order whole settle testmode trim"
# MIM against the transistors: benches whose loops or settling hang on a MIM
mim_benches="loops psrr bufferloop whole settle testmode"
# the start-up at the other crossings of supply, process and temperature
startup_benches="settle bias_startup"

runs=()
for corner in slow fast_low_supply; do
  for bench in $range_benches; do runs+=("$bench@$corner"); done
done
for corner in slow_cap_low fast_cap_high; do
  for bench in $mim_benches; do runs+=("$bench@$corner"); done
done
for corner in typical_low_supply typical_high_supply slow_high_supply; do
  for bench in $startup_benches; do runs+=("$bench@$corner"); done
done

rm -rf "$out"
mkdir -p "$out"
one() {
  local bench=${1%@*} corner=${1#*@}
  if signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$out/$1" >"$out/$1.log" 2>&1; then
    echo "$1: ran" >"$out/$1.status"
  else
    echo "$1: signoff sim failed, see $out/$1.log" >"$out/$1.status"
  fi
}
export -f one
export config out
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'one {}'

# summary: every row that each run judged, and every run that failed
status=0
for run in "${runs[@]}"; do
  cat "$out/$run.status"
  grep -E '^row ' "$out/$run.log" | sed "s/^/  /"
done | tee "$out/summary.txt"
grep -q "signoff sim failed" "$out/summary.txt" && status=1
exit $status
