#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh  logic bench around the model and the reset test
# ---------------------------------------------------------------------------
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR must name a scratch folder}
mkdir -p "$work"

die() {
  echo "logic: $*" >&2
  exit 1
}

for tool in verilator iverilog vvp timeout; do
  command -v "$tool" >/dev/null || die "missing tool $tool"
done
for file in rtl/adc_logic.sv model/model_text.sv model/tmadc_model.sv tests/cases/model_ideal.params \
            tests/logic/logic_tb.sv tests/logic/reset_tb.sv; do
  [ -f "$file" ] || die "missing $file, run from the project root"
done

# prints the one line NAME = N of a log, or fails
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "no single $name figure in $log"
  echo "$lines"
}

# ---- bench around the model, Verilator ---------------------------------------
# The model's blocks are found by module name under model/, so a new block
# file needs no change here.
verilator --binary --timing -j 2 -Wno-fatal --top-module logic_tb \
    -Mdir "$work/logic_obj" -o logic_tb +libext+.sv -y model -y rtl \
    model/model_text.sv tests/logic/logic_tb.sv >"$work/logic_build.log" 2>&1 \
  || { tail -n 30 "$work/logic_build.log" >&2; die "Verilator build failed"; }

timeout 600 "$work/logic_obj/logic_tb" +params=tests/cases/model_ideal.params +seed=1 +noise=0 \
    >"$work/logic_run.log" 2>&1 \
  || { tail -n 30 "$work/logic_run.log" >&2; die "logic bench run failed"; }
grep -E "^FAIL" "$work/logic_run.log" >&2 || true
failures=$(figure failures "$work/logic_run.log")

# ---- reset test, Icarus ------------------------------------------------------
iverilog -g2012 -o "$work/reset.vvp" rtl/adc_logic.sv tests/logic/reset_tb.sv \
    >"$work/reset_build.log" 2>&1 \
  || { cat "$work/reset_build.log" >&2; die "Icarus build failed"; }

timeout 300 vvp -n "$work/reset.vvp" >"$work/reset_run.log" 2>&1 \
  || { tail -n 30 "$work/reset_run.log" >&2; die "reset test run failed"; }
grep -E "^UNKNOWN" "$work/reset_run.log" >&2 || true
unknowns=$(figure reset_unknowns "$work/reset_run.log")

echo "$failures"
echo "$unknowns"
