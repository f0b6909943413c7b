#!/usr/bin/env bash
# NOTCH proof: Yosys maps tests/cases/rtl/sync2_counter.v (two-stage
# synchronizer feeding a 4-bit counter enable) with its flops on the given
# NOTCH library (dfflibmap) and its logic on the kit library minus the ORFS
# platform's DONT_USE_CELLS (abc); check -assert; all 6 flops must be NOTCH
# cells. Any Yosys warning also fails.
# Usage: scripts/proof_yosys.sh LIB.lib [LIB.lib ...]
# Exit: 0 all pass, 1 some library failed, 2 usage / tool missing.
# Env: PROOF_WORK (default /tmp/proof_work), YOSYS (default yosys), and the
#      KIT_LIB / PLATFORM_CONFIG overrides read by tcl/yosys_proof.tcl.
set -u
here=$(cd "$(dirname "$0")/.." && pwd)
YOSYS=${YOSYS:-yosys}
work=${PROOF_WORK:-/tmp/proof_work}/yosys
export TMPDIR=/tmp TERM=${TERM:-dumb}
if [ $# -lt 1 ]; then echo "usage: $0 LIB.lib [...]" >&2; echo "PROOF-YOSYS VERDICT: FAIL (usage)"; exit 2; fi
command -v "$YOSYS" >/dev/null || { echo "PROOF-YOSYS VERDICT: FAIL ($YOSYS not found)"; exit 2; }
mkdir -p "$work"
nfail=0
for lib in "$@"; do
  b=$(basename "$lib")
  log="$work/$b.yosys.log"; net="$work/$b.sync2_counter.v"
  reason=""
  rm -f "$net"
  if [ ! -r "$lib" ]; then
    reason="cannot read $lib"
  else
    NOTCH_LIB="$(readlink -f "$lib")" RTL="$here/tests/cases/rtl/sync2_counter.v" \
    TOP=sync2_counter EXPECT_FLOPS=6 OUT_NETLIST="$net" \
      "$YOSYS" -q -l "$log" -c "$here/tcl/yosys_proof.tcl" >/dev/null 2>&1
    rc=$?
    if [ $rc -ne 0 ]; then
      msg=$(grep -m1 -E 'ERROR|Assertion failed|PROOF-YOSYS: [a-z]' "$log" 2>/dev/null | grep -v 'NOTCH sequential cells\|DONT_USE_CELLS from')
      [ -n "$msg" ] || msg=$(tail -n 1 "$log" 2>/dev/null)
      reason="yosys exit $rc: $msg"
    elif grep -qiE '^warning' "$log"; then
      reason="yosys printed: $(grep -m1 -iE '^warning' "$log")"
    elif ! grep -q 'PROOF-YOSYS: OK' "$log" || [ ! -s "$net" ]; then
      reason="no OK line or no netlist"
    fi
  fi
  if [ -n "$reason" ]; then
    echo "PROOF-YOSYS FAIL $lib: $reason (log $log)"; nfail=$((nfail+1))
  else
    echo "PROOF-YOSYS PASS $lib: $(grep -m1 'PROOF-YOSYS: OK' "$log" | sed 's/.*OK //') netlist $net"
  fi
done
if [ $nfail -eq 0 ]; then echo "PROOF-YOSYS VERDICT: PASS ($# libraries)"; exit 0; fi
echo "PROOF-YOSYS VERDICT: FAIL ($nfail of $# libraries)"; exit 1
