#!/usr/bin/env bash
set -euo pipefail

# Outside signoff the figures and the log go beside the flow's own results.
export CHECK_DIR="${SIGNOFF_DIR:-build/flow}"
log="$CHECK_DIR/check.log"
rm -f "$CHECK_DIR/check.txt"

openroad -exit -no_init -threads 1 flow/check.tcl > "$log" 2>&1 || {
    tail -20 "$log" >&2
    exit 1
}
cat "$CHECK_DIR/check.txt"
