#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  OpenROAD flow of adc_logic and its sign-off figures
# ---------------------------------------------------------------------------
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-$flow/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
start=$(date +%s)

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# ---- Tools ------------------------------------------------------------------

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"

# no byte-code caches in the installed flow
export PYTHONDONTWRITEBYTECODE=1
orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}
setting() {
  local value
  value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || fail "ORFS gives no $1"
  echo "$value"
}

# ---- Flow -------------------------------------------------------------------

cd "$work"
rm -rf logs objects reports results timing_*.rpt
orfs finish > flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the flow failed, see $work/flow.log"; }

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# ---- Timing, one corner at a time -------------------------------------------

for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  TIMING_LIBERTY=$liberty TIMING_RESULTS=$results \
    openroad -exit -no_init -threads 2 "$flow/timing.tcl" > "timing_$corner.rpt" 2>&1 \
    || { tail -n 20 "timing_$corner.rpt" >&2; fail "timing at $corner failed"; }
done

# ---- Figures ----------------------------------------------------------------

python3 "$flow/report.py" \
  --timing timing_slow.rpt timing_fast.rpt \
  --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --sdc "$results/6_final.sdc"
echo "run.sh: $(( $(date +%s) - start )) s in $work" >&2
