#!/bin/sh
# ------------------------------------------------------------------------------------------------------------------
# crossings.sh   block benches at the specification's range crossings
# ------------------------------------------------------------------------------------------------------------------
# make crossings [CROSS_BENCHES="dco tdc"] [CROSS_CORNERS="ss_cold ff_hot"]; not in CI. Each corner runs at its own
# temperature (--at temp), which overrides a row's own temperature list. Output: build/crossings/summary.txt.
set -eu
cd "$(dirname "$0")/.."
out=build/crossings
cfg=$out/yerlock-crossings.toml
benches=${CROSS_BENCHES:-"bias div obuf supply idac dco tdc"}
mkdir -p "$out"
cat signoff/yerlock.toml benches/crossings.toml > "$cfg"

# ---- corner name and temperature, in file order ----
pairs=$(awk '/^\[\[corner\]\]/ { n = "" } /^name *=/ { gsub(/"/, "", $3); n = $3 }
             /^temp *=/ { if (n != "") print n ":" $3 }' benches/crossings.toml)
[ -n "$pairs" ] || { echo "crossings: no corner in benches/crossings.toml" >&2; exit 1; }
corners=${CROSS_CORNERS:-$(for p in $pairs; do printf '%s ' "${p%%:*}"; done)}

: > "$out/summary.txt"
status=0
for b in $benches; do
  for c in $corners; do
    t=$(echo "$pairs" | awk -F: -v c="$c" '$1 == c { print $2 }')
    [ -n "$t" ] || { echo "crossings: unknown corner $c" >&2; exit 1; }
    log=$out/$b-$c.log
    if signoff sim "$cfg" "$b" --corner "$c" --at "temp=$t" --samples 0 -j "${CROSS_JOBS:-2}" \
         --out "$out/$b-$c" > "$log" 2>&1; then :; else status=1; fi
    { echo "== $b $c (temp $t)"; grep -E "^($b |row )" "$log" || echo "(no figure printed: see $log)"; } \
      >> "$out/summary.txt"
  done
done
cat "$out/summary.txt"
exit $status
