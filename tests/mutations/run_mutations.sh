#!/usr/bin/env bash
# Each mutation (tests/mutations/*.patch: its first line says what it breaks
# and, after "caught by:", the unit tests that must catch it) is applied to
# a copy of the source and built into a copy of the unit tests, only the
# patched file recompiled (tests/faults/build_faulted.sh --unit-tests); the
# named tests must then fail. A mutation they do not catch, a patch that no
# longer applies or does not build, fails, naming the patch.
# Usage: tests/mutations/run_mutations.sh WORKDIR [PATCH...]   (default: all)
# Ends with "mutations: N caught, N survived" and exits 1 unless all are caught.
set -u
top=$(cd "$(dirname "$0")/../.." && pwd)
work=$1; shift
patches=("$@")
[ ${#patches[@]} -gt 0 ] || patches=("$top"/tests/mutations/*.patch)
mkdir -p "$work"
one() { # one PATCH -> a verdict line
  local p=$1 name filter out
  name=$(basename "$p" .patch)
  filter=$(head -1 "$p" | sed -n 's/.*caught by: *//p')
  [ -n "$filter" ] || { echo "MUTATION FAIL $name: its first line names no test (caught by: ...)"; return; }
  if ! out=$("$top/tests/faults/build_faulted.sh" --unit-tests "$p" "$work/$name" 2>&1); then
    echo "MUTATION FAIL $name: $out"; return
  fi
  (cd "$top" && "$work/$name/notch_unit_tests" --gtest_filter="$filter" > "$work/$name/tests.log" 2>&1)
  local rc=$? failed
  failed=$(grep -c '^\[  FAILED  \] .*(' "$work/$name/tests.log")
  if [ $rc -ne 0 ] && [ "$failed" -gt 0 ]; then
    echo "MUTATION CAUGHT $name: $failed test(s) of $filter failed"
  elif grep -q 'Running 0 tests' "$work/$name/tests.log"; then
    echo "MUTATION FAIL $name: no test matches $filter"
  elif [ $rc -ne 0 ]; then
    echo "MUTATION FAIL $name: the tests ended with status $rc before a test failed (log $work/$name/tests.log)"
  else
    echo "MUTATION SURVIVED $name: $filter passed (log $work/$name/tests.log)"
  fi
}
export -f one; export top work
printf '%s\n' "${patches[@]}" | xargs -P "$(nproc)" -I{} bash -c 'one "$@"' _ {} | sort > "$work/verdicts.txt"
cat "$work/verdicts.txt"
caught=$(grep -c '^MUTATION CAUGHT' "$work/verdicts.txt")
bad=$(grep -vc '^MUTATION CAUGHT' "$work/verdicts.txt")
echo "mutations: $caught caught, $bad survived or failed"
[ "$bad" -eq 0 ]
