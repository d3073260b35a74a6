#!/usr/bin/env bash
# Runs the block benches over mismatch samples and the model_blocks bench at each corner, one
# `signoff sim` at a time, then the planted model fault on a patched copy of HEAD, and writes
# doc/model_records.md from them (cacheref/records.py). Each call is listed in
# build/records/calls.tsv with its exit code; a failed call or a missing value fails the script.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/records
corners="tt slow_cold fast_hot skew_fs_cold skew_sf_hot"
samples=20

root=$(pwd)
rm -rf "$out"
mkdir -p "$out"
calls=$root/$out/calls.tsv
: > "$calls"

# key config bench corner folder [more options]
run() {
  local key=$1 config=$2 bench=$3 corner=$4 dir=$5
  shift 5
  local call="signoff sim $config $bench --corner $corner${*:+ $*}"
  mkdir -p "$(dirname "$dir")"
  signoff sim -j 2 "$config" "$bench" --corner "$corner" "$@" --out "$dir" > "$dir.log" 2>&1
  local rc=$?
  printf '%s\t%s\t%s\t%s\n' "$key" "$rc" "$call" "$dir" >> "$calls"
  [ "$rc" -eq 0 ] || echo "model-records: $call exited $rc, see $dir.log" >&2
}

for corner in $corners; do
  run "$corner/amp_offset" signoff/cacheref.toml amp_offset "$corner" "$out/$corner/amp_offset" --samples $samples
  run "$corner/mirror" signoff/cacheref.toml mirror "$corner" "$out/$corner/mirror" --samples $samples
  run "$corner/res_ratio" signoff/cr_res.toml res_ratio "$corner" "$out/$corner/res_ratio" --samples $samples
  run "$corner/pnp8_dveb" signoff/cr_pnp8.toml pnp8_dveb "$corner" "$out/$corner/pnp8_dveb" --samples $samples
  run "$corner/model_blocks" signoff/cacheref.toml model_blocks "$corner" "$out/$corner/model_blocks"
done

# The temperature-dependent sigmas again at the tester's 27 C and 1.8 V, beside the corners' own
for corner in slow_cold fast_hot skew_fs_cold skew_sf_hot; do
  run "$corner/amp_offset_tester" signoff/cacheref.toml amp_offset "$corner" "$out/$corner/amp_offset_tester" \
    --samples $samples --at temp=27 --at vdd=1.8
  run "$corner/mirror_tester" signoff/cacheref.toml mirror "$corner" "$out/$corner/mirror_tester" \
    --samples $samples --at temp=27 --at vdd=1.8
  run "$corner/pnp8_dveb_tester" signoff/cr_pnp8.toml pnp8_dveb "$corner" "$out/$corner/pnp8_dveb_tester" \
    --samples $samples --at temp=27
done

# The planted model fault, on a copy of HEAD with the patch applied; the tree stays as it is
run fault_design signoff/cacheref.toml mirror tt "$root/$out/fault/design"
copy=$out/fault/tree
mkdir -p "$copy"
if git archive HEAD | tar -x -C "$copy" \
   && patch -d "$copy" -p1 < tests/faults/mirror_m3_short.patch > "$out/fault/patch.log" 2>&1 \
   && make -C "$copy" netlist > "$out/fault/netlist.log" 2>&1; then
  (cd "$copy" && run fault_patched signoff/cacheref.toml mirror tt "$root/$out/fault/patched")
else
  printf '%s\t%s\t%s\t%s\n' fault_patched 1 "patch and make netlist on the copy (see $out/fault)" \
    "$root/$out/fault/patched" >> "$calls"
  echo "model-records: the patched copy did not build, see $out/fault" >&2
fi

python3 -m cacheref.records "$out" doc/model_records.md
