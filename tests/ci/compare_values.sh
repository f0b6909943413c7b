# Sourced by the CI checks that rerun a cached point's deck: compare_values
# MEAS LOG BOUND [NAMES] holds every value of a cached result MEAS (lines
# "value NAME X"; only NAMES, space-separated, when given) to LOG's
# full-precision echo lines (NAME_full = X); prints each pair and the worst
# relative difference, and returns 0 when it is within BOUND.
compare_values() {
  awk -v lg="$2" -v bound="$3" -v only=" ${4:-} " '
    FNR == NR && $1 == "value" && (only == "  " || index(only, " " $2 " ")) { want[$2] = $3; next }
    FNR != NR && $2 == "=" && $1 ~ /_full$/ { n = $1; sub(/_full$/, "", n); got[n] = $3 }
    END {
      worst = 0
      for (k in want) {
        if (!(k in got)) { print "  " k ": missing in " lg; bad = 1; continue }
        d = want[k] - got[k]; if (d < 0) d = -d
        r = (want[k] != 0) ? d / (want[k] < 0 ? -want[k] : want[k]) : d
        if (r > worst) worst = r
        printf "  %s: cached %.17g, %s %.17g\n", k, want[k], lg, got[k]
      }
      printf "  worst relative difference %.3g\n", worst
      exit (bad || worst > bound) ? 1 : 0
    }' "$1" "$2"
}

# bound_cases MEAS BOUND COMPARE_FN: every cached value scaled just past the
# bound must fail COMPARE_FN and just inside it pass, on both sides.
bound_cases() {
  local meas=$1 b=$2 fn=$3 work f want got
  work=$(mktemp -d)
  for f in $(awk -v b="$b" 'BEGIN { printf "%.17g %.17g %.17g %.17g", 1 + 1.01 * b, 1 - 1.01 * b, 1 + 0.99 * b, 1 - 0.99 * b }'); do
    awk -v f="$f" '$1 == "value" { printf "%s_full = %.17g\n", $2, $3 * f }' "$meas" > "$work/at.log"
    if awk -v f="$f" -v b="$b" 'BEGIN { d = f - 1; if (d < 0) d = -d; exit !(d > b) }'; then want=fail; else want=pass; fi
    if $fn "$work/at.log" > /dev/null; then got=pass; else got=fail; fi
    echo "bound case: values x $f: $got (must $want)"
    [ "$got" = "$want" ] || return 1
  done
}
