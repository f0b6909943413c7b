#!/usr/bin/env bash
# NOTCH proof self-test: the proof wrappers must PASS on the good fixture
# and FAIL (exit 1) on each planted pathology, one per fixture.
# Usage: tests/cases/proof/run_proof_tests.sh   (exit 0 = all expectations met)
set -u
root=$(cd "$(dirname "$0")/../../.." && pwd)
d="$root/tests/cases/proof"
export PROOF_WORK=${PROOF_WORK:-/tmp/proof_work/selftest}
bad=0
expect() {  # expect WRAPPER WANT_RC FIXTURE
  local w=$1 want=$2 f=$3 out rc
  out=$("$root/scripts/$w" "$d/$f" 2>&1); rc=$?
  if [ "$rc" -eq "$want" ]; then
    echo "ok   $w $f -> rc $rc"
  else
    echo "BAD  $w $f -> rc $rc, wanted $want"; echo "$out" | sed 's/^/     /'; bad=$((bad+1))
  fi
}
for w in proof_yosys.sh proof_sta.sh; do
  expect $w 0 good_dfxtp_1.lib
  expect $w 1 bad_syntax.lib
  expect $w 1 no_flop.lib
done
expect proof_sta.sh 1 warn_when_unknown_port.lib
# a missing file is a failure too
expect proof_sta.sh 1 does_not_exist.lib
# one library failing among passing ones fails the proof, whichever comes first
for w in proof_yosys.sh proof_sta.sh; do
  for pair in "good_dfxtp_1.lib no_flop.lib" "no_flop.lib good_dfxtp_1.lib"; do
    set -- $pair
    out=$("$root/scripts/$w" "$d/$1" "$d/$2" 2>&1); rc=$?
    if [ "$rc" -eq 1 ]; then echo "ok   $w $pair -> rc 1"
    else echo "BAD  $w $pair -> rc $rc, wanted 1"; echo "$out" | sed 's/^/     /'; bad=$((bad+1)); fi
  done
done
if [ $bad -eq 0 ]; then echo "PROOF-SELFTEST VERDICT: PASS"; exit 0; fi
echo "PROOF-SELFTEST VERDICT: FAIL ($bad unexpected results)"; exit 1
