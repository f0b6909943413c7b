#!/usr/bin/env bash
# CI flow check: characterize the fixed sample afresh, then prove it.
# Every step is a check; a figure check goes through GAPS.tsv (notch gate).
# Ends with the plain closing line "flow: N passed, N failed".
set -u
top=$(cd "$(dirname "$0")/../.." && pwd)
cd "$top"
SAMPLE_CELLS=${SAMPLE_CELLS:-dfxtp_1}
SAMPLE_CORNERS=${SAMPLE_CORNERS:-tt_025C_1v80}
out=$top/out/ci
run=$top/runs/ci
jobs=$(nproc)
notch=$top/build/notch
pass=0; fail=0
log_dir=$run/logs
ok()  { pass=$((pass+1)); echo "CHECK PASS $*"; }
bad() { fail=$((fail+1)); echo "CHECK FAIL $*"; }
check() { # check NAME CMD... : passes when CMD exits 0
  local name=$1; shift
  local log=$log_dir/$name.log
  if "$@" >"$log" 2>&1; then ok "$name"; else bad "$name (see $log)"; tail -20 "$log" | sed 's/^/    /'; fi
}
fig() { # fig FILE KEY -> value or nan
  awk -F'\t' -v k="$2" '$1==k{v=$2} END{print (v==""?"nan":v)}' "$1" 2>/dev/null || echo nan
}

rm -rf "$out" "$run"
mkdir -p "$log_dir"
t0=$(date +%s)

# 1. Models written afresh: one file per cell, corner and kind, then merged.
check characterize make --no-print-directory libs CELLS="$SAMPLE_CELLS" CORNERS="$SAMPLE_CORNERS" \
  CONSTRAINT_GRID=first OUT="$out" RUN="$run" CACHE="$run/cache" JOBS="$jobs"
libs=$(ls "$out"/cells/*.lib "$out"/notch_*.lib 2>/dev/null)
merged=$(ls "$out"/notch_*.lib 2>/dev/null)

# 1b. A batched process gives what the same point's deck gives alone.
w=$(ls -d "$run"/*__plain/nldm_rise/w* 2>/dev/null | head -1)
if [ -n "$w" ]; then check batch_equals_alone tests/ci/batch_vs_alone.sh "$w" 2
else bad "batch_equals_alone (no NLDM worker folder)"; fi

# 2. Layout -> extracted netlist -> LVS (a broken netlist must mismatch).
check lvs tests/cases/lvs/run_lvs_tests.sh "$run/lvs_test"

# 3. OpenSTA and Yosys read every Liberty file written, with no warning.
export PROOF_WORK=$run/proof
check proof_selftest tests/cases/proof/run_proof_tests.sh
if [ -n "$libs" ]; then
  check sta_reads_every_lib scripts/proof_sta.sh $libs
  check yosys_maps_every_lib scripts/proof_yosys.sh $merged
else
  bad "no Liberty file was written"
fi

# 3b. Whole timed paths: OpenSTA's arrivals and transitions on the two-stage
#     synchronizer (its flops are dfxtp_1) against the same circuit in
#     ngspice, per merged library.
path_cell=dfxtp_1
for lib in $merged; do
  b=$(basename "$lib" .lib); kind=${b##*_}
  corner=${b#notch_sky130_fd_sc_hd__}; corner=${corner%_*}
  net=""; [ "$kind" = extracted ] && net="--netlist $run/extracted/sky130_fd_sc_hd__$path_cell.ext.spice"
  slog=$log_dir/sta_path_${corner}_$kind.log
  STA_LIB=$lib STA_NETLIST=$top/tests/cases/rtl/sync2_gates.v STA_TOP=sync2_gates \
    STA_CLOCK_TRANSITION=0.05 STA_OUTPUT_LOAD=0.005 \
    sta -no_init -no_splash -exit tcl/sta_path.tcl > "$slog" 2>&1
  if grep -qE '^(Warning|Error)|NOTCH-PATH-FAIL' "$slog"; then
    bad "sta_path_${corner}_$kind ($(grep -m1 -E '^(Warning|Error)|NOTCH-PATH-FAIL' "$slog"))"
  else
    check "path_${corner}_$kind" "$notch" path --cell $path_cell --corner "$corner" --kind "$kind" \
      $net --sta "$slog" --jobs "$jobs" --out "$out/path" --run "$run" --cache "$run/cache"
  fi
done

# 4. Figures, gated through GAPS.tsv.
checks=$run/checks.tsv
: > "$checks"
row() { printf '%s\t%s\t%s\t%s\t%s\n' "$@" >> "$checks"; } # id figure measured op bound
for cell in $SAMPLE_CELLS; do
  full=sky130_fd_sc_hd__$cell
  for corner in $SAMPLE_CORNERS; do
    for kind in plain extracted; do
      f=$out/cells/${full}__${corner}__${kind}.figures.tsv
      bound=25; [ $kind = extracted ] && bound=10
      row "${kind}_delay_median_${cell}" \
        "median |error| of clock-to-Q vs shipped, $kind, $cell $corner (%)" \
        "$(fig "$f" median_abs_error_pct.delay)" '<=' $bound
      for cls in transition constraint; do
        row "${kind}_${cls}_median_${cell}" \
          "median |error| of $cls vs shipped, $kind, $cell $corner (%)" \
          "$(fig "$f" median_abs_error_pct.$cls)" '<=' $bound
      done
      for cls in delay transition; do
        row "${kind}_nldm_heldout_${cls}_${cell}" \
          "worst |table - direct run| over max(5 %, 2 ps) at grid-cell midpoints, $cls, $kind, $cell $corner" \
          "$(fig "$f" nldm_heldout_worst_over_tolerance.$cls)" '<=' 1
        row "${kind}_nldm_heldout_points_${cls}_${cell}" \
          "off-grid points checked against direct runs, $cls, $kind, $cell $corner" \
          "$(fig "$f" nldm_heldout_points.$cls)" '>=' 36
      done
      row "${kind}_failed_points_${cell}" \
        "points without a value, $kind, $cell $corner" "$(fig "$f" errors)" '<=' 0
      row "${kind}_power_median_${cell}" \
        "median |error| of internal energy vs shipped, $kind, $cell $corner (%)" \
        "$(fig "$f" median_abs_error_pct.power)" '<=' 40
      for edge in rise fall; do
        row "${kind}_tau_agreement_${edge}_${cell}" \
          "|tau(fit) - tau(latch)| / tau(latch), D $edge, $kind, $cell $corner (%)" \
          "$(fig "$f" tau_fit_vs_latch_abs_pct.$edge)" '<=' 5
        row "${kind}_heldout_${edge}_${cell}" \
          "worst held-out clock-to-Q error over max(5 %, 2 ps), D $edge, $kind, $cell $corner" \
          "$(fig "$f" heldout_worst_over_tolerance.$edge)" '<=' 1
        row "${kind}_heldout_points_${edge}_${cell}" \
          "held-out points inside the fit window, D $edge, $kind, $cell $corner" \
          "$(fig "$f" heldout_points.$edge)" '>=' 3
        row "${kind}_half_step_${edge}_${cell}" \
          "tau change when the maximum step is halved, D $edge, $kind, $cell $corner (%)" \
          "$(fig "$f" half_step_tau_change_pct.$edge)" '<' 1
      done
    done
    # Planted fault: log10 in place of ln in the fit must be caught by the
    # tau cross-check on this cell's own D-rise arc (a value, not a crash).
    fo=$out/fault_log10
    if "$notch" char --cell "$cell" --corner "$corner" --steps meta --fault log10 --jobs "$jobs" \
        --out "$fo" --run "$run" --cache "$run/cache" > "$log_dir/fault_log10_$cell.log" 2>&1; then
      v=$(fig "$fo/${full}__${corner}__plain.figures.tsv" tau_fit_vs_latch_abs_pct.rise)
    else
      v=nan
    fi
    row "fault_log10_caught_${cell}" \
      "planted log10 fit: |tau(fit) - tau(latch)| / tau(latch), D rise, plain, $cell (%)" \
      "$v" '>' 5
    # Planted fault: hidden energy written in pJ as if fJ (x1000) must be
    # caught by the energy comparison on the extracted view, whose unfaulted
    # median passes; the runs come from the cache, only the writing changes.
    fe=$out/fault_energy_unit
    if "$notch" char --cell "$cell" --corner "$corner" --kind extracted \
        --netlist "$run/extracted/$full.ext.spice" --steps power --fault energy-unit \
        --jobs "$jobs" --out "$fe" --run "$run" --cache "$run/cache" \
        > "$log_dir/fault_energy_unit_$cell.log" 2>&1; then
      v=$(fig "$fe/${full}__${corner}__extracted.figures.tsv" median_abs_error_pct.power)
    else
      v=nan
    fi
    row "fault_energy_unit_caught_${cell}" \
      "planted pJ-as-fJ hidden energy: median |error| of internal energy vs shipped, extracted, $cell (%)" \
      "$v" '>' 40
    # Planted fault: the master feedback inverter's pfet at twice its length
    # must move tau past 5 % of the unfaulted cell's, by both the clock-to-Q
    # fit and the latch divergence (D rise; the smaller move is the figure).
    fl=$out/fault_double_length
    if "$notch" char --cell "$cell" --corner "$corner" --steps meta --fault double-length \
        --jobs "$jobs" --out "$fl" --run "$run" --cache "$run/cache" \
        > "$log_dir/fault_double_length_$cell.log" 2>&1; then
      v=$(awk -F'\t' 'FNR==NR{n[$1]=$2; next} {f[$1]=$2}
        function mv(k) { d=(f[k]-n[k])/n[k]*100; return d<0?-d:d }
        END{ if (n["tau_fit_ps.rise"]=="" || f["tau_fit_ps.rise"]=="") { print "nan"; exit }
             a=mv("tau_fit_ps.rise"); b=mv("tau_latch_ps.rise"); print (a<b?a:b) }' \
        "$out/cells/${full}__${corner}__plain.figures.tsv" \
        "$fl/${full}__${corner}__plain.figures.tsv")
    else
      v=nan
    fi
    row "fault_double_length_caught_${cell}" \
      "planted fault, master feedback pfet at twice its length: smaller of the tau(fit) and tau(latch) moves, D rise, plain, $cell (%)" \
      "$v" '>' 5
  done
done
for corner in $SAMPLE_CORNERS; do
  for kind in plain extracted; do
    pf=$out/path/sky130_fd_sc_hd__${path_cell}__${corner}__${kind}.path_figures.tsv
    for cls in arrival transition; do
      row "${kind}_path_${cls}_${path_cell}" \
        "worst |OpenSTA - ngspice| over max(10 %, 2 ps) on the two-stage synchronizer, $cls, $kind, $path_cell $corner" \
        "$(fig "$pf" path_worst_over_tolerance.$cls)" '<=' 1
    done
  done
done
wall=$(( $(date +%s) - t0 ))
row ci_flow_wall_s "flow check wall time on this machine (s)" "$wall" '<=' 3600
cp "$checks" "$out/checks.tsv"
check figures "$notch" gate --gaps GAPS.tsv --checks "$checks"
cat "$log_dir/figures.log"

# Report: ngspice analysis time over ngspice process CPU time (load cost).
awk -F'\t' '$1=="ngspice_analysis_s"{a+=$2} $1=="ngspice_cpu_s"{c+=$2}
  END{ if (c > 0) printf "REPORT ngspice analysis %.0f s / process CPU %.0f s = %.3f\n", a, c, a/c }' \
  "$out"/cells/*.figures.tsv
echo "REPORT flow wall time ${wall} s on $(nproc) cores"

echo "flow: $pass passed, $fail failed"
[ $fail -eq 0 ]
