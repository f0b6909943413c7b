#!/usr/bin/env bash
# A point run in a persistent ngspice session must give what its own deck
# file gives run alone in `ngspice -b`, within 1e-9 relative; the same deck
# with one parameter (Q's load) moved by one part in a million must not.
# The comparison is also shown failing just past 1e-9 and passing just
# inside it, on both sides.
# Usage: session_vs_alone.sh CACHE_DIR
# Takes the first capture point of the cache (a result holding tcq), runs its
# deck <hash>.sp alone, and compares every value of <hash>.meas with the
# alone run's full-precision echo lines (NAME_full = value).
set -eu
cache=$1
meas=$(grep -l '^value tcq ' "$cache"/*.meas | sort | head -1)
[ -n "$meas" ] || { echo "no capture point in $cache"; exit 1; }
hash=$(basename "$meas" .meas)
work=$(mktemp -d)
cp "$cache/.spiceinit" "$work/.spiceinit"
cp "$cache/$hash.sp" "$work/alone.sp"
awk '/^alterparam cl=/ { split($2, a, "="); printf "alterparam cl=%.17g\n", a[2] * (1 + 1e-6); next }
     { print }' "$work/alone.sp" > "$work/moved.sp"
grep -q '^alterparam cl=' "$work/alone.sp" || { echo "no cl parameter in $hash.sp"; exit 1; }
for d in alone moved; do
  (cd "$work" && NGSPICE_MEAS_PRECISION=16 OMP_NUM_THREADS=1 ngspice -b -o $d.log $d.sp \
     > $d.stdout 2>&1)
done
. "$(dirname "$0")/compare_values.sh"
# compare LOG: every cached value against the log's NAME_full line, 1e-9.
compare() { compare_values "$meas" "$work/$1.log" 1e-9; }
at_bound() { compare_values "$meas" "$1" 1e-9; }
echo "point $hash"
compare alone || { echo "FAIL: the deck run alone differs from its session run"; exit 1; }
if compare moved; then
  echo "FAIL: a load moved by 1e-6 is not told apart at 1e-9 (the check cannot fail)"; exit 1
fi
# The comparison at its bound, on both sides: every session value scaled by
# 1 -+ 1.01e-9 must fail, by 1 -+ 0.99e-9 must pass.
bound_cases "$meas" 1e-9 at_bound || { echo "FAIL: the 1e-9 comparison is not at its bound"; exit 1; }
echo "session equals alone; a moved parameter is caught; the bound holds on both sides"
