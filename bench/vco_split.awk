# ----------------------------------------------------------------------------
# vco_split.awk      Stepped against one-level-a-run vco figures
# ----------------------------------------------------------------------------
# Arguments: the stepped run's command.log, then the split run's. Exits
# non-zero when a compared figure is missing or differs by 1% or more.

function compared(name) {
  return name == "band_low_ghz" || name == "band_high_ghz" || name ~ /^kvco_c[0-7]_mhz_per_v_/
}

FNR == 1 { file++ }

$2 == "=" && compared($1) {
  if (file == 1) stepped[$1] = $3; else split_run[$1] = $3
}

END {
  for (name in stepped) order[++n] = name
  for (name in split_run) m++
  if (n != 26 || m != 26) {
    printf "error: %d stepped and %d split figures, 26 expected\n", n, m
    exit 1
  }

  # sorted by name
  for (i = 2; i <= n; i++)
    for (j = i; j > 1 && order[j] < order[j - 1]; j--) {
      swap = order[j]; order[j] = order[j - 1]; order[j - 1] = swap
    }

  worst = -1
  printf "%-24s %12s %12s %9s\n", "figure", "stepped", "split", "diff (%)"
  for (i = 1; i <= n; i++) {
    name = order[i]
    if (!(name in split_run)) { print "error: " name " missing from the split run"; exit 1 }
    d = 100 * (stepped[name] - split_run[name]) / split_run[name]
    printf "%-24s %12s %12s %9.3f\n", name, stepped[name], split_run[name], d
    if (d < 0) d = -d
    if (d > worst) { worst = d; worst_name = name }
  }
  printf "worst %s, %.3f%%\n", worst_name, worst
  exit !(worst < 1)
}
