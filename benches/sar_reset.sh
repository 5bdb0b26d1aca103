#!/bin/sh
set -eu
log="$SIGNOFF_DIR/sar_tb.log"
vvp -N build/sar/sar_tb.vvp > "$log"
grep -E '^unknown_outputs = [0-9]+$' "$log"
tail -n 1 "$log" | grep -E '^[0-9]+ passed, 0 failed$' > /dev/null
