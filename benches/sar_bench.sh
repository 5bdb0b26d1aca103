#!/bin/sh
set -eu
work="${SIGNOFF_DIR:-build/sar_bench}"
params=model/khn_typical.params
sources="tests/sar/sar_bench.sv tests/sar/trim_clock.sv rtl/sar.sv model/khn_model.sv model/khn_tester.sv"

for file in $sources $params; do
  test -f "$file" || { echo "sar_bench: missing $file" >&2; exit 1; }
done
mkdir -p "$work"
iverilog -g2012 -Wall -s sar_bench -o "$work/sar_bench.vvp" $sources

# -N makes a \$stop end the run with exit code 1
log="$work/sar_bench.log"
if ! vvp -N "$work/sar_bench.vvp" +khn_params="$params" > "$log" 2>&1; then
  tail -n 20 "$log" >&2
  exit 1
fi
if grep -E -q 'FATAL|ERROR|Error' "$log"; then
  grep -E 'FATAL|ERROR|Error' "$log" >&2
  exit 1
fi
test "$(grep -c -E '^failures = [0-9]+$' "$log")" -eq 1 || { echo "sar_bench: no failure count in $log" >&2; exit 1; }
grep -E '^(FAIL|sar_bench:)' "$log" | head -n 21
grep -E '^failures = [0-9]+$' "$log"
