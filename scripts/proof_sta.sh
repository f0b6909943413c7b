#!/usr/bin/env bash
# NOTCH proof: OpenSTA must read each Liberty file given, with no Warning or
# Error line, link a two-stage synchronizer of each of its flop cells
# (`notch cells`; templates/sync2.v filled with the cell) to that library alone, and
# report setup and hold checks ff1 -> ff2 with numbers from it -- or, when
# the library holds no clock-to-Q or no setup/hold arc for the flop (left
# out by admission, `notch arcs`), say so plainly: read and linked, not timed.
# Usage: scripts/proof_sta.sh LIB.lib [LIB.lib ...]
# Exit: 0 all pass, 1 some library failed, 2 usage / tool missing.
# Env: PROOF_WORK (log dir, default /tmp/proof_work/sta), STA (default sta).
set -u
here=$(cd "$(dirname "$0")/.." && pwd)
STA=${STA:-sta}
NOTCH=${NOTCH:-$here/build/notch}
work=${PROOF_WORK:-/tmp/proof_work}/sta
if [ $# -lt 1 ]; then echo "usage: $0 LIB.lib [...]" >&2; echo "PROOF-STA VERDICT: FAIL (usage)"; exit 2; fi
command -v "$STA" >/dev/null || { echo "PROOF-STA VERDICT: FAIL ($STA not found)"; exit 2; }
mkdir -p "$work"
nfail=0; nrun=0
# One run per (library, flop cell): the two-stage synchronizer of that cell,
# its netlist filled from templates/sync2.v.
prove_cell() { # prove_cell LIB CELL -> the verdict line; returns 1 on a failure
  local lib=$1 flop=$2 log="$work/$(basename "$1").$2.sta.log" net="$work/$2.sync2.v"
  local reason="" arcs rc
  sed "s/{{CELL}}/$flop/g" "$here/templates/sync2.v" > "$net"
  arcs=$("$NOTCH" arcs "$lib" "$flop" 2>/dev/null | tr '\n' ' ')
  STA_LIBS="$(readlink -f "$lib")" STA_NOTCH_LIB="$(readlink -f "$lib")" STA_ARCS="$arcs" \
  STA_NETLIST="$net" STA_TOP=sync2_gates STA_FLOP_CELL="$flop" \
    "$STA" -no_init -no_splash -exit "$here/tcl/sta_check.tcl" >"$log" 2>&1
  rc=$?
  if grep -qE '^(Warning|Error)|(Warning|Error):? [0-9]+' "$log"; then
    reason="OpenSTA printed: $(grep -m1 -E '^(Warning|Error)|(Warning|Error):? [0-9]+' "$log")"
  elif grep -q '^PROOF-STA-FAIL' "$log"; then
    reason=$(grep -m1 '^PROOF-STA-FAIL' "$log")
  elif [ $rc -ne 0 ]; then
    reason="sta exit $rc"
  elif grep -q '^PROOF-STA: NOT-TIMED' "$log"; then
    :
  elif ! grep -q 'library setup time' "$log" || ! grep -q 'library hold time' "$log" \
       || ! grep -q '^PROOF-STA: OK' "$log"; then
    reason="setup/hold checks missing from report"
  fi
  if [ -n "$reason" ]; then
    echo "PROOF-STA FAIL $lib $flop: $reason (log $log)"; return 1
  elif grep -q '^PROOF-STA: NOT-TIMED' "$log"; then
    echo "PROOF-STA PASS $lib $flop: $(grep -m1 '^PROOF-STA: NOT-TIMED' "$log" | sed 's/^PROOF-STA: NOT-TIMED //') (log $log)"
  else
    echo "PROOF-STA PASS $lib $flop: setup $(grep -m1 'library setup time' "$log" | awk '{printf "%.4f", -$1}') ns, hold $(grep -m1 'library hold time' "$log" | awk '{print $1}') ns (log $log)"
  fi
}
for lib in "$@"; do
  if [ ! -r "$lib" ]; then
    echo "PROOF-STA FAIL $lib: cannot read it"; nfail=$((nfail+1)); continue
  fi
  cells=$("$NOTCH" cells "$lib" 2>&1) || {
    echo "PROOF-STA FAIL $lib: $(echo "$cells" | head -1)"; nfail=$((nfail+1)); continue; }
  if [ -z "$cells" ]; then
    echo "PROOF-STA FAIL $lib: no flop cell to time"; nfail=$((nfail+1)); continue
  fi
  for flop in $cells; do
    nrun=$((nrun+1))
    prove_cell "$lib" "$flop" || nfail=$((nfail+1))
  done
done
if [ $nfail -eq 0 ]; then echo "PROOF-STA VERDICT: PASS ($# libraries, $nrun cells)"; exit 0; fi
echo "PROOF-STA VERDICT: FAIL ($nfail of $nrun runs over $# libraries)"; exit 1
