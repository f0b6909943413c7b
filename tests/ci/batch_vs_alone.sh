#!/usr/bin/env bash
# A batched ngspice process (alterparam + reset between points) must give
# exactly what the same point gives when its deck runs alone.
# Usage: batch_vs_alone.sh WORKER_DIR POINT_INDEX
# Takes WORKER_DIR/batch.sp and batch.log, cuts point POINT_INDEX into a deck
# of its own, runs it, and compares every "name = value" measure line.
set -eu
dir=$1; k=$2
alone=$dir/alone_$k
mkdir -p "$alone"
cp "$dir/.spiceinit" "$alone/.spiceinit"
awk -v k="$k" '
  /^\.control$/ { inctl = 1; print; next }
  !inctl { print; next }
  /^set / && !started { print; next }
  { started = 1; block = block $0 "\n" }
  /^destroy all$/ { if (index(block, "echo NOTCH_POINT " k "\n")) { printf "%s", block }
                    block = "" }
  END { print ".endc"; print ".end" }' "$dir/batch.sp" > "$alone/alone.sp"
grep -q "NOTCH_POINT $k" "$alone/alone.sp" || { echo "no point $k in $dir/batch.sp"; exit 1; }
(cd "$alone" && ngspice -b -o alone.log alone.sp > alone.stdout 2>&1)
meas() { # measure lines of point $2 in log $1
  awk -v k="$2" '$0=="NOTCH_POINT " k {on=1; next} /^NOTCH_DONE/ {on=0}
       on && /^[a-z_0-9]+ +=  *[-+0-9.e]+/ {print $1, $3}' "$1"
}
b=$(meas "$dir/batch.log" "$k")
a=$(meas "$alone/alone.log" "$k")
echo "batched: $b" | tr '\n' ' '; echo
echo "alone:   $a" | tr '\n' ' '; echo
[ -n "$b" ] && [ "$a" = "$b" ]
