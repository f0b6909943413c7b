#!/usr/bin/env bash
# make bench: the runner benchmark (a benchmark, never a timed test).
# Characterizes dfxtp_1 tt_025C_1v80 plain in CI's reduced form (first
# constraint grid point) with a fresh cache, with the batch runner (an
# `ngspice -b` per worker and call, steps in turn: the former runner) and
# with the session runner (an ngspice kept alive per worker and netlist,
# steps side by side), in turn, ROUNDS times (batch, session, batch, ...), so
# that a drift of the machine's speed touches both alike. Prints for each run
# ngspice processes, points, analysis s, CPU s, analysis/CPU and wall s, each
# round's session/batch ratios of CPU and wall and their medians, and the
# largest change of any written figure between the runners.
# Usage: scripts/bench_runner.sh [OUT_DIR]   (JOBS workers, default nproc;
#        ROUNDS, default 2)
set -eu
top=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$top/runs/bench}
jobs=${JOBS:-$(nproc)}
rounds=${ROUNDS:-2}
cell=dfxtp_1; corner=tt_025C_1v80
rm -rf "$out"; mkdir -p "$out"
figs() { echo "$out/$1/out/sky130_fd_sc_hd__${cell}__${corner}__plain.figures.tsv"; }
fig() { awk -F'\t' -v k="$2" '$1 == k { print $2 }' "$(figs "$1")"; }
echo "runner benchmark: $cell $corner plain, first constraint point, fresh cache, $jobs workers"
echo "host: $(nproc) cores, $(uname -m); ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)"
printf '%-10s %10s %7s %11s %8s %12s %8s\n' run processes points analysis_s cpu_s analysis/cpu wall_s
for r in $(seq 1 "$rounds"); do
  for mode in batch session; do
    run=$mode$r
    "$top/build/notch" char --cell $cell --corner $corner --kind plain --constraint-grid first \
      --jobs "$jobs" --runner $mode --out "$out/$run/out" --run "$out/$run" \
      --cache "$out/$run/cache" 2> "$out/$run.progress" || echo "bench: $run exited $?"
    printf '%-10s %10.0f %7.0f %11.1f %8.1f %12.3f %8.1f\n' $run "$(fig $run ngspice_processes)" \
      "$(fig $run points_run)" "$(fig $run ngspice_analysis_s)" "$(fig $run ngspice_cpu_s)" \
      "$(fig $run analysis_over_cpu)" "$(fig $run wall_s)"
  done
done
for r in $(seq 1 "$rounds"); do
  echo "$(fig session$r ngspice_cpu_s) $(fig batch$r ngspice_cpu_s) $(fig session$r wall_s) $(fig batch$r wall_s)"
done | awk '{ c[NR] = $1 / $2; w[NR] = $3 / $4
              printf "round %d session/batch: CPU %.3f, wall %.3f\n", NR, c[NR], w[NR] }
            function median(a, n,   i, j, t) {
              for (i = 1; i <= n; ++i) for (j = i + 1; j <= n; ++j) if (a[j] < a[i]) { t = a[i]; a[i] = a[j]; a[j] = t }
              return n % 2 ? a[(n + 1) / 2] : (a[n / 2] + a[n / 2 + 1]) / 2 }
            END { printf "median session/batch: CPU %.3f, wall %.3f\n", median(c, NR), median(w, NR) }'
# Written figures (not run counts or times) that the runner and its search
# widths moved by more than 1e-6 relative, largest first.
compare_figures() {
  awk -F'\t' '
    FNR == 1 { next }
    $1 ~ /^(ngspice_|points_|wall_s|analysis_over_cpu)/ { next }
    FNR == NR { b[$1] = $2; next }
    ($1 in b) { d = $2 - b[$1]; if (d < 0) d = -d; r = (b[$1] != 0) ? d / (b[$1] < 0 ? -b[$1] : b[$1]) : d
                if (r > 1e-6) printf "%.3e\t%s\t%.10g\t%.10g\n", r, $1, b[$1], $2; n++ }
    END { if (n == 0) print "0\tnone\t\t" }' "$1" "$2" |
    sort -g -r | awk -F'\t' 'BEGIN { print "written figures moved, batch1 -> session1 (relative change):" }
      $2 == "none" { print "  none: every written figure equal"; next }
      { printf "  %-44s %14s -> %-14s %s\n", $2, $3, $4, $1 }'
}
compare_figures "$(figs batch1)" "$(figs session1)"
