#!/bin/sh
# The logic's bench (signoff command bench `logic`, no corners; rows logic_bench, logic_cases, logic_reset_unknowns):
#   - tb/yl_logic_bench.cpp around the model (build/model/yl_logic) on the plant sets tests/cases/logic_{tt,ss,ff}.txt
#     (each corner's parameter file as the base; a missing or garbled one fails the bench): prints a line per case,
#     cases, failures and listed_misses (signoff names them logic.cases, ...);
#   - the reset test on the product's top in Icarus (tb/yl_ctrl_reset_tb.sv): reset_unknowns = the number of
#     checks (each half cycle through reset, idle, a MANUAL and an automatic start, and a second reset) that saw an
#     unknown output.
# Run from anywhere. Exit 1 and no figure when a part could not be built or run. CPU (measured, user + sys): about
# 64 s to build the model from clean (`make model`, shared with the bring-up bench), then 5.5 s for the 87 cases and
# the reset test together (the 12 tdc_step cases' bandwidth sweeps take about 4.5 s of it).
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
