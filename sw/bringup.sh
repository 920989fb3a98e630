#!/bin/sh
# ---------------------------------------------------------------------------------------------------------------
# bringup.sh   the bring-up code's bench around the model
# ---------------------------------------------------------------------------------------------------------------
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
LOG=${SIGNOFF_DIR:-$ROOT/build/sw}
OUT=${YL_MODEL_OUT:-$ROOT/build/model}   # the model's build folder (build/model unless set)
mkdir -p "$LOG" "$OUT"

# one build at a time in $OUT: the logic and bring-up benches may start together, and both need the Verilated model
flock "$OUT/.build.lock" make -s -C "$ROOT/model" OUT="$OUT" bringup > "$LOG/bringup_build.log" 2>&1 \
  || { tail -n 30 "$LOG/bringup_build.log" >&2; exit 1; }
"$OUT/yl_bringup" --root "$ROOT" "$ROOT/tests/cases/bringup_cases.txt" > "$LOG/bringup_cases.log" \
  || { cat "$LOG/bringup_cases.log" >&2; exit 1; }
cat "$LOG/bringup_cases.log"
