#!/usr/bin/env bash
# NOTCH proof: OpenSTA must read each Liberty file given, with no Warning or
# Error line, link the hand-written two-stage synchronizer
# (tests/cases/rtl/sync2_gates.v, dfxtp_1 only) to that library alone, and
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
FLOP=sky130_fd_sc_hd__dfxtp_1
work=${PROOF_WORK:-/tmp/proof_work}/sta
if [ $# -lt 1 ]; then echo "usage: $0 LIB.lib [...]" >&2; echo "PROOF-STA VERDICT: FAIL (usage)"; exit 2; fi
command -v "$STA" >/dev/null || { echo "PROOF-STA VERDICT: FAIL ($STA not found)"; exit 2; }
mkdir -p "$work"
nfail=0
for lib in "$@"; do
  log="$work/$(basename "$lib").sta.log"
  reason=""
  if [ ! -r "$lib" ]; then
    reason="cannot read $lib"
  else
    arcs=$("$NOTCH" arcs "$lib" "$FLOP" 2>/dev/null | tr '\n' ' ')
    STA_LIBS="$(readlink -f "$lib")" STA_NOTCH_LIB="$(readlink -f "$lib")" STA_ARCS="$arcs" \
    STA_NETLIST="$here/tests/cases/rtl/sync2_gates.v" STA_TOP=sync2_gates \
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
  fi
  if [ -n "$reason" ]; then
    echo "PROOF-STA FAIL $lib: $reason (log $log)"; nfail=$((nfail+1))
  elif grep -q '^PROOF-STA: NOT-TIMED' "$log"; then
    echo "PROOF-STA PASS $lib: $(grep -m1 '^PROOF-STA: NOT-TIMED' "$log" | sed 's/^PROOF-STA: NOT-TIMED //') (log $log)"
  else
    echo "PROOF-STA PASS $lib: setup $(grep -m1 'library setup time' "$log" | awk '{printf "%.4f", -$1}') ns, hold $(grep -m1 'library hold time' "$log" | awk '{print $1}') ns (log $log)"
  fi
done
if [ $nfail -eq 0 ]; then echo "PROOF-STA VERDICT: PASS ($# libraries)"; exit 0; fi
echo "PROOF-STA VERDICT: FAIL ($nfail of $# libraries)"; exit 1
