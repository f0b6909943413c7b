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
# compare LOG: every cached value against the log's NAME_full line; prints
# the worst relative difference and exits 0 when it is within 1e-9.
compare() {
  awk -v lg="$1" '
    FNR == NR && $1 == "value" { want[$2] = $3; next }
    FNR != NR && $2 == "=" && $1 ~ /_full$/ { n = $1; sub(/_full$/, "", n); got[n] = $3 }
    END {
      worst = 0
      for (k in want) {
        if (!(k in got)) { print "  " k ": missing in " lg; bad = 1; continue }
        d = want[k] - got[k]; if (d < 0) d = -d
        r = (want[k] != 0) ? d / (want[k] < 0 ? -want[k] : want[k]) : d
        if (r > worst) worst = r
        printf "  %s: session %.17g, %s %.17g\n", k, want[k], lg, got[k]
      }
      printf "  worst relative difference %.3g\n", worst
      exit (bad || worst > 1e-9) ? 1 : 0
    }' "$meas" "$work/$1.log"
}
echo "point $hash"
compare alone || { echo "FAIL: the deck run alone differs from its session run"; exit 1; }
if compare moved; then
  echo "FAIL: a load moved by 1e-6 is not told apart at 1e-9 (the check cannot fail)"; exit 1
fi
# The comparison at its bound, on both sides: every session value scaled by
# 1 -+ 1.01e-9 must fail, by 1 -+ 0.99e-9 must pass.
for f in 1.00000000101 0.99999999899 1.00000000099 0.99999999901; do
  awk -v f=$f '$1 == "value" { printf "%s_full = %.17g\n", $2, $3 * f }' "$meas" > "$work/at_$f.log"
  case $f in 1.00000000101|0.99999999899) want=fail ;; *) want=pass ;; esac
  if compare at_$f >/dev/null; then got=pass; else got=fail; fi
  echo "bound case: values x $f: $got (must $want)"
  [ $got = $want ] || { echo "FAIL: the 1e-9 comparison is not at its bound"; exit 1; }
done
echo "session equals alone; a moved parameter is caught; the bound holds on both sides"
