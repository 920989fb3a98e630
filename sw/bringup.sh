#!/bin/sh
# The bring-up bench (signoff command bench `bringup`, no corners; rows bringup, bringup_cases): sw/yl_bringup.c run
# against the model (build/model/yl_bringup) on the cases of tests/cases/bringup_cases.txt. Prints a line per case,
# then cases, failures and listed_misses (signoff names them bringup.cases, ...). Run from anywhere. Exit 1 and no
# figure when it could not be built or a case could not run (a missing or garbled case file among them).
# CPU (measured, user + sys): about 64 s to build the model from clean (`make model`, shared with the logic bench),
# then 0.3 s for the 13 cases.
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
