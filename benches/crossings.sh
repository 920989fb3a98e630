#!/bin/sh
# ------------------------------------------------------------------------------------------------------------------
# crossings.sh   block benches at the specification's range crossings
# ------------------------------------------------------------------------------------------------------------------
# make crossings [CROSS_BENCHES="dco tdc"] [CROSS_JOBS=2]; not in CI. The corners of benches/crossings.toml run
# grouped by their temperature (--at temp, which overrides a row's own temperature list).
# Output: build/crossings/summary.txt, every figure line and row verdict of each run.
set -eu
cd "$(dirname "$0")/.."
out=build/crossings
cfg=$out/yerlock-crossings.toml
benches=${CROSS_BENCHES:-"bias div obuf supply idac dco tdc"}
mkdir -p "$out"
cat signoff/yerlock.toml benches/crossings.toml > "$cfg"

# ---- corners grouped by temperature: "temp:c1,c2,..." ----
groups=$(awk '/^\[\[corner\]\]/ { n = "" } /^name *=/ { gsub(/"/, "", $3); n = $3 }
              /^temp *=/ { if (n != "") { g[$3] = (g[$3] == "" ? n : g[$3] "," n) } }
              END { for (t in g) print t ":" g[t] }' benches/crossings.toml)
[ -n "$groups" ] || { echo "crossings: no corner in benches/crossings.toml" >&2; exit 1; }

: > "$out/summary.txt"
status=0
for b in $benches; do
  for g in $groups; do
    t=${g%%:*} cs=${g#*:}
    log=$out/$b-t$t.log
    if signoff sim "$cfg" "$b" --corner "$cs" --at "temp=$t" --samples 0 -j "${CROSS_JOBS:-2}" \
         --out "$out/$b-t$t" > "$log" 2>&1; then :; else status=1; fi
    { echo "== $b at $t C: $cs"; grep -E "^($b |row )" "$log" || echo "(no figure printed: see $log)"; } \
      >> "$out/summary.txt"
  done
done
cat "$out/summary.txt"
exit $status
