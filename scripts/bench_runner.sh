#!/usr/bin/env bash
# make bench: the runner benchmark (a benchmark, never a timed test).
# Characterizes dfxtp_1 tt_025C_1v80 plain in CI's reduced form (first
# constraint grid point) with a fresh cache, once with the batch runner (an
# `ngspice -b` per worker and call, today's reference) and once with the
# session runner (an ngspice kept alive per worker and netlist), in the same
# run on the same cores, and prints for each: ngspice processes, points,
# analysis s, CPU s, analysis/CPU and wall s, then the session/batch ratios of
# CPU and wall and the largest change of any written figure.
# Usage: scripts/bench_runner.sh [OUT_DIR]   (JOBS workers, default nproc)
set -eu
top=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$top/runs/bench}
jobs=${JOBS:-$(nproc)}
cell=dfxtp_1; corner=tt_025C_1v80
rm -rf "$out"; mkdir -p "$out"
for mode in batch session; do
  "$top/build/notch" char --cell $cell --corner $corner --kind plain --constraint-grid first \
    --jobs "$jobs" --runner $mode --out "$out/$mode/out" --run "$out/$mode" \
    --cache "$out/$mode/cache" 2> "$out/$mode.progress" || echo "bench: $mode run exited $?"
done
figs() { echo "$out/$1/out/sky130_fd_sc_hd__${cell}__${corner}__plain.figures.tsv"; }
fig() { awk -F'\t' -v k="$2" '$1 == k { print $2 }' "$(figs "$1")"; }
echo "runner benchmark: $cell $corner plain, first constraint point, fresh cache, $jobs workers"
echo "host: $(nproc) cores, $(uname -m); ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)"
printf '%-8s %10s %7s %11s %8s %12s %8s\n' runner processes points analysis_s cpu_s analysis/cpu wall_s
for mode in batch session; do
  printf '%-8s %10.0f %7.0f %11.1f %8.1f %12.3f %8.1f\n' $mode "$(fig $mode ngspice_processes)" \
    "$(fig $mode points_run)" "$(fig $mode ngspice_analysis_s)" "$(fig $mode ngspice_cpu_s)" \
    "$(fig $mode analysis_over_cpu)" "$(fig $mode wall_s)"
done
awk -v cb="$(fig batch ngspice_cpu_s)" -v cs="$(fig session ngspice_cpu_s)" \
    -v wb="$(fig batch wall_s)" -v ws="$(fig session wall_s)" \
  'BEGIN { printf "session/batch: CPU %.3f, wall %.3f\n", cs / cb, ws / wb }'
# Written figures (not run counts or times): the largest relative change.
awk -F'\t' '
  FNR == 1 { next }
  $1 ~ /^(ngspice_|points_|wall_s|analysis_over_cpu)/ { next }
  FNR == NR { b[$1] = $2; next }
  ($1 in b) { d = $2 - b[$1]; if (d < 0) d = -d; r = (b[$1] != 0) ? d / (b[$1] < 0 ? -b[$1] : b[$1]) : d
              if (r > worst) { worst = r; at = $1 " " b[$1] " -> " $2 } }
  END { if (worst == 0) at = "every written figure equal"
        printf "largest change of a written figure: %.3g (%s)\n", worst, at }' \
  "$(figs batch)" "$(figs session)"
