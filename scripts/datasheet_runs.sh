#!/usr/bin/env bash
# Runs the datasheet's curves once, outside CI, one `signoff sim` at a time, and lists
# the calls with their commit in build/datasheet/runs.md. A call that exits non-zero, or
# a run that printed an Error line, stopped with "Circuit failed" or wrote no data file,
# makes the script fail after the other calls have run.
set -uo pipefail
cd "$(dirname "$0")/.."
config=signoff/cacheref.toml
out=build/datasheet
corners="tt slow_cold fast_hot skew_fs_cold skew_sf_hot"

rev=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain)" ]; then tree="with uncommitted changes"; else tree="a clean tree"; fi
mkdir -p "$out"
record=$out/runs.md
{
  echo "# Datasheet runs"
  echo
  echo "Written by scripts/datasheet_runs.sh (\`make datasheet-runs\`) on commit $rev, $tree."
  echo
} > "$record"
failed=0

# bench corner data-file [--at settings]
run() {
  local bench=$1 corner=$2 data=$3
  shift 3
  local dir=$out/$bench/$corner
  local call="signoff sim $config $bench --corner $corner${*:+ $*}"
  mkdir -p "$out/$bench"
  signoff sim -j 1 "$config" "$bench" --corner "$corner" "$@" --out "$dir" > "$dir.log" 2>&1
  local rc=$? bad="" runs=0
  for folder in "$dir/spec/$bench"/*/; do
    [ -d "$folder" ] || continue
    runs=$((runs + 1))
    if grep -q -E '^[[:space:]]*Error|Circuit failed' "$folder/run.log" 2>/dev/null; then
      bad+=" $(basename "$folder"): error line;"
    elif [ -n "$data" ] && [ ! -s "$folder/$data" ]; then
      bad+=" $(basename "$folder"): no $data;"
    fi
  done
  [ "$runs" -gt 0 ] || bad+=" no run folder;"
  if [ "$rc" -ne 0 ] || [ -n "$bad" ]; then
    failed=$((failed + 1))
    echo "- \`$call\`: FAILED (exit $rc;$bad) see $dir.log" >> "$record"
    echo "datasheet-runs: $call failed (exit $rc;$bad)" >&2
  else
    echo "- \`$call\`: exit 0, $runs runs" >> "$record"
  fi
  grep -E '^[a-z_]+ [^ ]+.*: [a-z_0-9]+=' "$dir.log" | sed 's/^/  - /' >> "$record"
}

for corner in $corners; do
  run psrr_curve "$corner" psrr_curve.txt
  run noise_curve "$corner" noise_curve.txt
  run startup_curve "$corner" startup_curve.txt --at tramp=1u,10u,1m --at temp=-20,85
  run supply "$corner" ""
  run supply_step "$corner" supply_step_curve.txt
done
run trim_table tt trim_table.txt

echo >> "$record"
echo "$failed failed calls." >> "$record"
echo "wrote $record: $failed failed calls"
[ "$failed" -eq 0 ]
