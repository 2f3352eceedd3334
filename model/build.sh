#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# build.sh  Verilator build of the model testbench
# ---------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/model}"
mkdir -p "$out"

# -march=native is left out on purpose, gcc 12 miscompiles under it on some hosts
verilator --binary --timing -O3 -j 1 \
  -Wno-fatal -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND \
  --top-module model_tb -Mdir "$out/obj" -o model_tb \
  -CFLAGS -O2 \
  "$root/rtl/adc_logic.sv" "$root/model/model_text.sv" \
  "$root/model/int1.sv" "$root/model/int2.sv" "$root/model/flash.sv" \
  "$root/model/tmadc_model.sv" "$root/model/model_tb.sv"
cp "$out/obj/model_tb" "$out/model_tb.new"
mv -f "$out/model_tb.new" "$out/model_tb"
