#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  block benches at the crossings of the ranges
# ---------------------------------------------------------------------------
# Runs outside CI. Each run has its own folder under build/crossings, and
# the printed figures and rows of every run are gathered in summary.txt.
# The argument picks the corner crossings, the input crossings or both.
set -uo pipefail
part=${1:-all}
cd "$(dirname "$0")/.."
out=build/crossings
jobs=${JOBS:-4}
mkdir -p "$out"

# corner crossings, the shortest bench of each block
list=()
[ "$part" = inputs ] || for corner in ff_hot_low ss_rc_bcs ff_rc_wcs; do
  for bench in settle stress ota1_loop ota2_loop flash bias_start phases wake pd; do
    list+=("$bench --corner $corner")
  done
done

# input at the bottom of the common-mode range
[ "$part" = corners ] || for corner in slow fast; do
  list+=("settle --corner $corner --at vinp_dc=0 --at vinn_dc=0.5")
  list+=("convert --corner $corner --at vin=-0.5 --at vicm=0.25")
done

printf '%s\n' "${list[@]}" | xargs -P "$jobs" -I{} bash -c '
  args="{}"
  tag=$(echo "$args" | tr -c "a-zA-Z0-9_.=-" "_" | tr -s "_")
  signoff sim crossings/crossings.toml $args --out '"$out"'/$tag > '"$out"'/$tag.log 2>&1
  echo "$args: exit $?" >> '"$out"'/status.txt'

{
  for f in "$out"/*.log; do
    echo "== $(basename "$f" .log)"
    grep -E "^(row|[a-z_0-9]+ [a-z_0-9]+:)" "$f"
  done
} > "$out/summary.txt"
cat "$out/status.txt"
