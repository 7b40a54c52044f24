#!/usr/bin/env bash
# Full-grid trim searches (every code at every temperature) on the netlists of a signoff
# run's trim bench, one folder a run, for the trim yield on transistor curves.
# usage: scripts/trim_full_runs.sh TRIM_BENCH_RUNS OUT [JOBS]
set -euo pipefail
source_dir=$1
out=$2
jobs=${3:-4}
root=$(cd "$(dirname "$0")/.." && pwd)

one() {
  local run=$1 name
  name=$(basename "$run")
  mkdir -p "$out/$name"
  cp "$run/header.spice" "$run/cells.spice" "$out/$name/"
  # the supply is the corner's own, as the header sets it
  vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$out/$name/header.spice")
  [ -n "$vdd" ] || { echo "$run/header.spice sets no vdd" >&2; return 1; }
  (cd "$root" && SIGNOFF_DIR="$out/$name" SIGNOFF_VDD=$vdd SIGNOFF_HEADER="$out/$name/header.spice" \
    SIGNOFF_NETLIST="$out/$name/cells.spice" python3 -m varve.trim_search --full) > "$out/$name/command.log" 2>&1 \
    || { echo "$name: trim search failed, see $out/$name/command.log" >&2; return 1; }
  echo "$name: $(grep '^tc_ppm' "$out/$name/command.log")"
}
export -f one
export out root

mkdir -p "$out"
out=$(cd "$out" && pwd)
ls -d "$source_dir"/*/ | grep -E '/(tt|slow|fast)(_sample_[0-9]+)?/$' | xargs -P "$jobs" -I{} bash -c 'one "{}"'
