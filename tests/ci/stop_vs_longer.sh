#!/usr/bin/env bash
# A capture ends when what it measures is over (char/Capture.cc: the
# setup/hold search's runs stop a measured window after the later of the
# clock's and D's edges). Its deck run alone with the transient 2 ns longer
# (and `qend` read 2 ns later) must give the same clock-to-Q and Q
# transition within 1e-6 relative, and capture the same way; the same deck
# with Q's load moved by 1e-3 must not (the check can fail); and the 1e-6
# comparison holds at its bound on both sides.
# Usage: stop_vs_longer.sh CACHE_DIR
# Takes the cached capture point with the shortest tail after its second
# clock edge (a search run's measured stop).
set -eu
cache=$1
. "$(dirname "$0")/compare_values.sh"
pick=$(for m in $(grep -l '^value tq ' "$cache"/*.meas); do
  sp=${m%.meas}.sp
  awk -v h="$(basename "$m" .meas)" '
    /^alterparam (tclk|t1|ph)=/ { split($2, a, "="); p[a[1]] = a[2] }
    /^tran / && !done { stop = $3; done = 1 }
    END { if (done && ("ph" in p)) printf "%.6e %s\n", stop - (p["t1"] + 3 * p["tclk"] + 2 * p["ph"]), h }' "$sp"
done | sort -g | head -1)
[ -n "$pick" ] || { echo "no capture point with a Q transition in $cache"; exit 1; }
hash=${pick#* }
echo "point $hash: tail after the second clock edge ${pick%% *} s"
work=$(mktemp -d)
cp "$cache/.spiceinit" "$work/.spiceinit"
cp "$cache/$hash.sp" "$work/short.sp"
# The same deck 2 ns longer: each tran line's stop and the qend time moved.
awk '/^alterparam tend=/ { split($2, a, "="); printf "alterparam tend=%.17g\n", a[2] + 2e-9; next }
     /^tran / { $3 = sprintf("%.17g", $3 + 2e-9) } { print }' "$work/short.sp" > "$work/longer.sp"
awk '/^alterparam cl=/ { split($2, a, "="); printf "alterparam cl=%.17g\n", a[2] * (1 + 1e-3); next }
     { print }' "$work/short.sp" > "$work/moved.sp"
for d in short longer moved; do
  (cd "$work" && NGSPICE_MEAS_PRECISION=16 OMP_NUM_THREADS=1 ngspice -b -o $d.log $d.sp > $d.stdout 2>&1)
done
grep -q '^tran .*' "$work/longer.sp" && ! cmp -s "$work/short.sp" "$work/longer.sp" ||
  { echo "FAIL: the longer deck is the same deck"; exit 1; }
# The cached values are the short run's; tcq and tq of each run against them.
compare() { compare_values "$cache/$hash.meas" "$work/$1.log" 1e-6 "tcq tq"; }
at_bound() { compare_values "$cache/$hash.meas" "$1" 1e-6 "tcq tq"; }
compare short || { echo "FAIL: the deck run alone differs from its cached values"; exit 1; }
compare longer || { echo "FAIL: a 2 ns longer transient moves clock-to-Q or Q's transition"; exit 1; }
vdd=$(awk '$1 == "VVPWR" { print $4 }' "$work/short.sp")
side() { awk -v v="$vdd" '$1 == "qend_full" { print ($3 > v / 2 ? "high" : "low") }' "$work/$1.log"; }
[ -n "$(side short)" ] && [ "$(side short)" = "$(side longer)" ] ||
  { echo "FAIL: Q ends $(side short) at the measured stop, $(side longer) 2 ns later"; exit 1; }
echo "  qend: $(side short) at the stop and 2 ns later"
if compare moved; then
  echo "FAIL: a load moved by 1e-3 is not told apart at 1e-6 (the check cannot fail)"; exit 1
fi
bound_cases "$cache/$hash.meas" 1e-6 at_bound || { echo "FAIL: the 1e-6 comparison is not at its bound"; exit 1; }
echo "the measured stop gives what a 2 ns longer transient gives; a moved load is caught"
