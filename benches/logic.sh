#!/bin/bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/tb.vvp" rtl/abesin_search.sv tb/abesin_search_tb.sv
iverilog -g2012 -o "$out/reset.vvp" rtl/abesin_search.sv tb/abesin_search_reset_tb.sv
iverilog -g2012 -o "$out/model.vvp" model/abesin_model.sv rtl/abesin_search.sv tb/abesin_search_model_tb.sv
vvp -n "$out/tb.vvp" > "$out/tb.log"
vvp -n "$out/reset.vvp" > "$out/reset.log"
vvp -n "$out/model.vvp" > "$out/model.log"
f=$(grep -E '^failures = [0-9]+$' "$out/tb.log" | tail -1) || { echo "logic: the bench printed no failures count" >&2; exit 1; }
m=$(grep -E '^failures = [0-9]+$' "$out/model.log" | tail -1) || { echo "logic: the model bench printed no failures count" >&2; exit 1; }
r=$(grep -E '^reset_unknowns = [0-9]+$' "$out/reset.log" | tail -1) || { echo "logic: the reset test printed no count" >&2; exit 1; }
echo "failures = $((${f#failures = } + ${m#failures = }))"
echo "$r"
