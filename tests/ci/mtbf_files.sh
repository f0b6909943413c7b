#!/usr/bin/env bash
# The MTBF report and ranking a run wrote (make libs): every cell, corner
# and view has its report, each with a row per rate and chain length (1..4
# flops) or one row saying why it has no MTBF; in each row t is (N - 1)
# times the stage's t and MTBF grows with every stage; each view has its
# ranking of every ordered pair of the cells and a finding per two cells
# (or every pair says why it has no MTBF).
# Usage: mtbf_files.sh OUT RATES "CELLS" "CORNERS" "KINDS"
set -eu
out=$1; rates=$2; cells=$3; corners=$4; kinds=$5
nrates=$(grep -v '^#' "$rates" | tail -n +2 | grep -c .)
fail() { echo "FAIL: $*"; exit 1; }
for k in $kinds; do
  for c in $corners; do
    for cell in $cells; do
      f=$out/cells/sky130_fd_sc_hd__${cell}__${c}__$k.mtbf.tsv
      [ -s "$f" ] || fail "no report $f"
      if grep -q 'no MTBF: ' "$f"; then
        [ "$(tail -n +2 "$f" | wc -l)" -eq 1 ] || fail "$f: a reason and rows"
        echo "$cell $c $k: $(grep -o 'no MTBF: .*' "$f" | cut -c1-100)"; continue
      fi
      awk -F'\t' -v n="$nrates" -v f="$f" '
        NR == 1 { for (i = 1; i <= NF; ++i) c[$i] = i; next }
        { rows++; s = $(c["stages"]); t = $(c["t_ps"]); ts = $(c["t_stage_ps"]); m = $(c["log10_mtbf_s"])
          d = t - (s - 1) * ts; if (d < 0) d = -d
          if (d > 1e-3 * (ts < 0 ? -ts : ts) + 1e-3) { print "FAIL: " f " line " NR ": t " t " is not " s - 1 " x " ts; bad = 1 }
          key = $(c["clock_hz"]) "/" $(c["data_hz"])
          if ((key in last) && !(m > last[key])) { print "FAIL: " f " line " NR ": MTBF does not grow with the stage"; bad = 1 }
          last[key] = m
          if (s == 2 && !two) two = key " Hz: 10^" m " s" }
        END { if (rows != 4 * n) { print "FAIL: " f ": " rows " rows, not " 4 * n; bad = 1 }
              if (!bad) printf "%s: %d rows; two flops at %s\n", f, rows, two
              exit bad }' "$f" || exit 1
    done
  done
  r=$out/mtbf_rank_$k.tsv; fd=$out/findings_mtbf_$k.tsv
  [ -s "$r" ] && [ -s "$fd" ] || fail "no ranking or findings for $k"
  ncells=$(echo $cells | wc -w); ncorners=$(echo $corners | wc -w)
  [ "$(tail -n +2 "$r" | wc -l)" -eq $((ncells * ncells * ncorners)) ] || fail "$r: not every ordered pair"
  ranked=$(awk -F'\t' 'NR > 1 && $3 != "-"' "$r" | wc -l)
  if [ "$ranked" -eq $((ncells * ncells * ncorners)) ]; then
    [ "$(tail -n +2 "$fd" | wc -l)" -eq $((ncells * (ncells - 1) / 2)) ] || fail "$fd: not a finding per two cells"
    grep -q 'use .* first: MTBF' "$fd" || fail "$fd: no action"
  fi
  echo "$k: $ranked of $((ncells * ncells * ncorners)) ordered pairs ranked; $(tail -n +2 "$fd" | wc -l) findings"
done
