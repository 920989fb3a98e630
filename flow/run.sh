#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------------------------
# run.sh   the logic through the stock flow, figures printed
# ------------------------------------------------------------------------------------------------------------------
# The logic through OpenROAD-flow-scripts' stock flow on sky130hd, RTL to routed and extracted layout, then its
# figures as `name = number` lines (measure/flow_report.py reads the flow's own reports). Run from anywhere:
#   flow/run.sh                      work in build/flow/ (or $SIGNOFF_DIR/orfs under signoff, the `flow` bench)
#   NUM_CORES=2 flow/run.sh          threads for OpenROAD (default: 1, the least CPU; see below)
#   TOP_PARAMS="NAME 1" flow/run.sh  top-level parameters, name value pairs (default: none; yl_ctrl has none)
# Exit status non-zero when the flow fails or a report is missing or unparsed; no figure is printed then.
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"

# ---- the design: the one place that names the top and its files -------------------------------------------------
TOP=yl_ctrl
RTL_FILES="$(ls "$ROOT"/rtl/*.sv | sort | tr '\n' ' ')"   # every file in rtl/ (slang reads them at once, any order)
TOP_PARAMS="${TOP_PARAMS:-}"
# slang ignores a -G for a parameter that the top does not have: a misspelt name would run the default design
read -r -a params <<<"$TOP_PARAMS"
for ((i = 0; i < ${#params[@]}; i += 2)); do
  if ! grep -Eq "parameter[^;]*\b${params[i]}\b" "$ROOT/rtl/$TOP.sv"; then
    echo "flow: $TOP has no parameter ${params[i]} (TOP_PARAMS=\"$TOP_PARAMS\")" >&2
    exit 1
  fi
done

# ---- where and how ------------------------------------------------------------------------------------------------
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
if [[ -n "${SIGNOFF_DIR:-}" ]]; then WORK="$SIGNOFF_DIR/orfs"; else WORK="${FLOW_WORK:-$ROOT/build/flow}"; fi
# One thread by default: the CPU that CI counts is user + sys, and OpenROAD's threads add to it (on 2 threads the
# clock-tree step took 50 CPU-seconds against 26 on one, global placement 137 against 91); CI runs other benches on
# its other cores meanwhile
NUM_CORES="${NUM_CORES:-1}"
export TMPDIR=/tmp                                           # abc's temporary files

PLATFORM=sky130hd
VARIANT=base
rm -rf "$WORK"                                               # every run from the RTL: no result is reused
mkdir -p "$WORK"
LOG="$WORK/flow.log"

# the final step's report (extraction and STA at both corners) and the SDC that the last step wrote
TARGETS=("$WORK/logs/$PLATFORM/$TOP/$VARIANT/6_report.log" "$WORK/results/$PLATFORM/$TOP/$VARIANT/6_final.sdc")

start=$(date +%s)
status=0
/usr/bin/time -f "%U %S" -o "$WORK/cpu.txt" \
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT="$VARIANT" \
    ROOT="$ROOT" TOP="$TOP" RTL_FILES="$RTL_FILES" TOP_PARAMS="$TOP_PARAMS" NUM_CORES="$NUM_CORES" \
    POST_FINAL_REPORT_TCL="$ROOT/flow/corners.tcl" \
    "${TARGETS[@]}" >"$LOG" 2>&1 || status=$?
read -r user sys < <(tail -n 1 "$WORK/cpu.txt") || true
echo "# flow: ${TOP}, $(echo "$RTL_FILES" | wc -w) RTL files, NUM_CORES=${NUM_CORES}, $(( $(date +%s) - start )) s wall," \
     "CPU user ${user:-?} s + sys ${sys:-?} s (make and every tool below it)"
if [[ $status -ne 0 ]]; then
  echo "flow: the flow failed (exit $status); the end of $LOG:" >&2
  tail -n 40 "$LOG" >&2
  exit 1
fi

cd "$ROOT"
exec python3 -m measure.flow_report \
  --reports "$WORK/reports/$PLATFORM/$TOP/$VARIANT" \
  --logs "$WORK/logs/$PLATFORM/$TOP/$VARIANT" \
  --results "$WORK/results/$PLATFORM/$TOP/$VARIANT"
