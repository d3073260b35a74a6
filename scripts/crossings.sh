#!/usr/bin/env bash
# Runs the short benches once, outside CI, at the crossings of the specification's ranges
# that no locked corner holds (crossings/cacheref_crossings.toml) and writes doc/crossings.md.
# Recorded, not gated: a missed row, and a run that printed an Error line or no figure, stay in
# the record as failures. Exits non-zero when a signoff call itself errors, after writing
# what it has.
set -uo pipefail
cd "$(dirname "$0")/.."
config=crossings/cacheref_crossings.toml
out=doc/crossings.md
runs=build/signoff/crossings
short="supply loop psrr noise ron supply_step"
jobs=3

# the figure that each bench's row reads
declare -A figure=([supply]=idd_ua [loop]=pm_deg [psrr]=psrr_min_db [noise]=vn_1k_uv
  [ron]=ron_max_ohm [startup]=settle_us [supply_step]=step_pct)

# label | corner | --at settings, space between them | benches | heading
points=(
  "fs_1v98_cold|fs_1v98_cold||$short|fs at 1.98 V, -20 C"
  "fs_1v62_hot|fs_1v62_hot||$short|fs at 1.62 V, 85 C"
  "fs_1v8_cold|fs_1v8_cold||$short|fs at 1.8 V, -20 C"
  "sf_1v62_hot|sf_1v62_hot||$short|sf at 1.62 V, 85 C"
  "sf_1v98_cold|sf_1v98_cold||$short|sf at 1.98 V, -20 C"
  "ss_lowrc_cold|ss_lowrc_cold||$short|ss with low R and C, 1.62 V, -20 C"
  "ss_lowrc_hot|ss_lowrc_hot||$short|ss with low R and C, 1.62 V, 85 C"
  "ff_highrc_cold|ff_highrc_cold||$short|ff with high R and C, 1.98 V, -20 C"
  "ff_highrc_hot|ff_highrc_hot||$short|ff with high R and C, 1.98 V, 85 C"
  "slow_cold_85c|slow_cold|temp=85|$short startup|slow_cold at 85 C"
  "slow_cold_1v98|slow_cold|vdd=1.98|$short startup|slow_cold at 1.98 V"
  "fast_hot_m20c|fast_hot|temp=-20|$short startup|fast_hot at -20 C"
  "fast_hot_1v62|fast_hot|vdd=1.62|$short startup|fast_hot at 1.62 V"
  # start-up at each skew point and passive crossing, both temperature ends
  "startup_fs_1v98|fs_1v98_cold|vdd=1.98 temp=-20,85|startup|Start-up, fs at 1.98 V"
  "startup_fs_1v62|fs_1v62_hot|vdd=1.62 temp=-20,85|startup|Start-up, fs at 1.62 V"
  "startup_fs_1v8|fs_1v8_cold|vdd=1.8 temp=-20,85|startup|Start-up, fs at 1.8 V"
  "startup_sf_1v62|sf_1v62_hot|vdd=1.62 temp=-20,85|startup|Start-up, sf at 1.62 V"
  "startup_sf_1v98|sf_1v98_cold|vdd=1.98 temp=-20,85|startup|Start-up, sf at 1.98 V"
  "startup_ss_lowrc|ss_lowrc_cold|vdd=1.62,1.98 temp=-20,85|startup|Start-up, ss with low R and C"
  "startup_ff_highrc|ff_highrc_hot|vdd=1.98,1.62 temp=-20,85|startup|Start-up, ff with high R and C"
)

rev=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain)" ]; then tree="with uncommitted changes"; else tree="a clean tree"; fi
mkdir -p "$runs" "$(dirname "$out")"
body=$runs/body.md
: > "$body"
errors=0
failed_runs=0
netlists=""
schematic_calls=""
other_calls=""
silent_calls=""

for point in "${points[@]}"; do
  IFS='|' read -r label corner at benches heading <<< "$point"
  dir=$runs/$label
  log=$runs/$label.log
  args=()
  for a in $at; do args+=(--at "$a"); done
  # shellcheck disable=SC2086
  signoff sim -j "$jobs" "$config" $benches --corner "$corner" "${args[@]}" --out "$dir" > "$log" 2>&1
  rc=$?
  {
    echo "## $heading"
    echo
    echo "\`signoff sim $config $benches --corner $corner${args[*]:+ ${args[*]}}\`, exit $rc"
    echo
    grep '^row ' "$log" | sed 's/^/- /'
    # anything else that signoff printed, other than the runs' figures and its closing note
    grep -v -E '^row |^Not a sign-off\.|^[a-z_]+ [^ ]+( [^ ]+=[^ ]+)*: [A-Za-z0-9_]+=' "$log" |
      sed '/^[[:space:]]*$/d; s/^/- signoff printed: /'
    # each run from its own log: an Error line or no figure is a failed run
    for bench in $benches; do
      if [ ! -d "$dir/spec/$bench" ]; then
        echo "- FAILED: no run of $bench"
        failed_runs=$((failed_runs + 1))
        continue
      fi
      for run in "$dir/spec/$bench"/*/; do
        run=${run%/}
        what="$bench $(basename "$run")"
        bad=$(grep -h -E '^[[:space:]]*Error|Circuit failed' "$run/run.log" 2>/dev/null | head -3)
        if [ ! -s "$run/run.log" ]; then
          echo "- FAILED run $what: no log"
          failed_runs=$((failed_runs + 1))
        elif [ -n "$bad" ]; then
          echo "- FAILED run $what: $(echo "$bad" | paste -sd ';' -)"
          failed_runs=$((failed_runs + 1))
        elif ! grep -q -E "^[[:space:]]*${figure[$bench]}[[:space:]]*=[[:space:]]*[-+]?[0-9]" "$run/run.log"; then
          echo "- FAILED run $what: no ${figure[$bench]} figure"
          failed_runs=$((failed_runs + 1))
        fi
      done
    done
    echo
  } >> "$body"
  if [ "$rc" -gt 1 ] || grep -q 'SIGNOFF ERROR' "$log"; then
    errors=$((errors + 1))
    echo "crossings: signoff sim errored at $label (exit $rc); see $log" >&2
  fi
  if grep -q '^Not a sign-off\. Schematic of ' "$log"; then
    schematic_calls+=" $label"
  elif grep -q '^Not a sign-off\.' "$log"; then
    other_calls+=" $label"
  else
    silent_calls+=" $label"
  fi
  netlists+=$(cd "$dir/netlists" 2>/dev/null && ls -- *.spice | sed 's/\.spice$//')$'\n'
done

rows=$(grep -c '^- row ' "$body")
unmet=$(grep '^- row ' "$body" | grep -v -c '^- row [^,]*, met')
{
  echo "# Crossings of the corners"
  echo
  echo "Generated by scripts/crossings.sh (\`make crossings\`) on commit $rev, $tree; do not edit"
  echo "by hand. The short benches ran once, outside CI, through \`signoff sim\` on"
  echo "crossings/cacheref_crossings.toml (signoff/cacheref.toml with corners of its own) at the"
  echo "crossings of the specification's ranges that no locked corner holds: the process skews at"
  echo "the other supply and temperature ends, slow transistors with low R and C and fast ones"
  echo "with high R and C, and slow_cold and fast_hot at their other supply and temperature ends."
  echo "Start-up runs ramps of 1 us, 10 us and 1 ms; at each skew point and passive crossing at"
  echo "-20 and 85 C (so fs at 1.62 V, -20 C and sf at 1.98 V, 85 C are the locked skews again)."
  echo "With --at, each row runs at the values given in place of its own. Recorded, not gated:"
  echo "each row line is as signoff printed it, failures too."
  echo
  if [ -z "$other_calls" ] && [ -n "$schematic_calls" ]; then
    echo "Netlists: signoff printed 'Schematic of ...' at every call that ran, as it does while any block"
    echo "is a schematic; a name NAME.schematic below is a block simulated from its schematic, a bare"
    echo "name a block simulated from its extracted layout (capacitance),"
  else
    echo "Netlists: signoff printed 'Schematic of ...' at:${schematic_calls:- none}; and not at:$other_calls"
    echo "(there the cells with a layout key are simulated from their extracted layout),"
  fi
  echo "from the netlists $(printf '%s' "$netlists" | sed '/^$/d' | sort -u | paste -sd ' ' - | sed 's/ /, /g')."
  [ -z "$silent_calls" ] || echo "No netlist line (the call failed) at:$silent_calls."
  echo
  echo "$rows row lines, $unmet not met; $failed_runs failed runs; $errors signoff errors."
  echo
  echo "## Worst figure of each row over the crossings"
  echo
  grep '^- row ' "$body" |
    sed -E 's/^- row ([^,]*), [^:]*: ([^ ]+) ([^ ]+) \(at (most|least) ([^)]*)\) at ([^;]*).*/\1|\2|\3|\4|\5|\6/' |
    awk -F'|' 'NF == 6 {
        k = $1
        if (!(k in v) || ($4 == "most" && $2 + 0 > v[k]) || ($4 == "least" && $2 + 0 < v[k])) {
          v[k] = $2 + 0; u[k] = $3; w[k] = $6; d[k] = "at " $4 " " $5
        }
        next
      }
      { print "- a row line with no figure to read: " $0 }
      END { for (k in v) printf "- %s: %s %s (%s) at %s\n", k, v[k], u[k], d[k], w[k] }' | sort
  echo
  cat "$body"
} > "$out.new"
mv "$out.new" "$out"
echo "wrote $out: $rows row lines, $unmet not met, $failed_runs failed runs, $errors signoff errors"
[ "$errors" -eq 0 ]
