#!/bin/sh
# ---------------------------------------------------------------------------------------------------------------
# logic_bench.sh   the logic's bench around the model, and the reset test
# ---------------------------------------------------------------------------------------------------------------
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
LOG=${SIGNOFF_DIR:-$ROOT/build/rtl}
OUT=${YL_MODEL_OUT:-$ROOT/build/model}   # the model's build folder (build/model unless set)
mkdir -p "$LOG"

# one build at a time in $OUT: the logic and bring-up benches may start together, and both need the Verilated model
mkdir -p "$OUT"
flock "$OUT/.build.lock" make -s -C "$ROOT/model" OUT="$OUT" logic > "$LOG/logic_build.log" 2>&1 \
  || { tail -n 30 "$LOG/logic_build.log" >&2; exit 1; }
"$OUT/yl_logic" --root "$ROOT" "$ROOT/tests/cases/logic_tt.txt" "$ROOT/tests/cases/logic_ss.txt" \
  "$ROOT/tests/cases/logic_ff.txt" > "$LOG/logic_cases.log" || { cat "$LOG/logic_cases.log" >&2; exit 1; }

rm -f "$ROOT/build/rtl/yl_ctrl_reset_tb.log"   # no figure from an earlier run's log when this one cannot build
make -s -C "$ROOT/tb" yl_ctrl_reset_tb > "$LOG/logic_reset.log" 2>&1 || true
last=$(tail -n 1 "$ROOT/build/rtl/yl_ctrl_reset_tb.log" 2>/dev/null || true)
unknowns=$(printf '%s\n' "$last" | sed -n 's/^\([1-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\2/p')
if [ -z "$unknowns" ]; then
  echo "logic_bench.sh: the reset test did not run (last line: $last)" >&2
  exit 1
fi

cat "$LOG/logic_cases.log"
echo "reset_unknowns = $unknowns"
