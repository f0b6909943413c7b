#!/usr/bin/env bash
# NOTCH LVS self-test:
#   1. dfxtp_1 extracted from the kit layout must LVS-match the kit CDL (exit 0);
#   2. dfxtp_1.broken_gate.spice (one gate moved) must be reported MISMATCH (exit != 0).
# Usage: tests/cases/lvs/run_lvs_tests.sh [<workdir>]   (default: runs/test_lvs)
# Needs magic, netgen, PDK_ROOT (and PDK, default sky130A).
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
top=$(cd "$here/../../.." && pwd)
work=${1:-$top/runs/test_lvs}
tool=$top/scripts/extract_lvs.sh
fail=0

# 1: real extraction matches
if out=$("$tool" all dfxtp_1 "$work" 2>&1) && grep -q '^LVS dfxtp_1 extracted: match$' <<<"$out"; then
    echo "PASS lvs-good: $(tail -1 <<<"$out")"
else
    echo "FAIL lvs-good: expected match, got:"; echo "$out"; fail=1
fi

# 2: broken netlist is caught
out=$("$tool" lvs dfxtp_1 "$work" "$here/dfxtp_1.broken_gate.spice" broken 2>&1); rc=$?
if [ $rc -ne 0 ] && grep -q '^LVS dfxtp_1 broken: MISMATCH (see ' <<<"$out"; then
    echo "PASS lvs-broken: $out"
else
    echo "FAIL lvs-broken: expected MISMATCH and non-zero exit, rc=$rc, got:"; echo "$out"; fail=1
fi
exit $fail
