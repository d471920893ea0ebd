#!/bin/bash
# The Icarus reset test, then the self-checking bench around the model at each A1 offset case.
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

iverilog -g2012 -o "$work/reset.vvp" rtl/sequencer.sv tests/sequencer_reset_tb.sv
vvp -n "$work/reset.vvp"

total=0
for case in positive negative; do
  folder="$work/$case"
  python3 model/run_model.py "tests/cases/sequencer_model_$case.json" --out "$folder" --params-only
  iverilog -g2012 -I "$folder" -o "$folder/sequencer_bench.vvp" \
    rtl/sequencer.sv model/clutchband_model.sv benches/sequencer_bench.sv
  vvp -n "$folder/sequencer_bench.vvp" > "$folder/bench.log"
  grep '^FAIL' "$folder/bench.log" | head -n 20 || true
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/bench.log")
  if [ -z "$count" ]; then
    echo "sequencer bench, $case case: no failure count in $folder/bench.log" >&2
    exit 1
  fi
  echo "case $case: $count failed checks"
  total=$((total + count))
done

echo "failures = $total"
