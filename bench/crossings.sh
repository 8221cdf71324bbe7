#!/bin/bash
# ----------------------------------------------------------------------------
# crossings.sh      Block benches at the process and supply crossings
# ----------------------------------------------------------------------------
# Usage: bash bench/crossings.sh BENCH [BENCH ...]
# CROSSINGS_OUT (build/crossings) and CROSSINGS_JOBS (1) may be set.
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: bash bench/crossings.sh BENCH [BENCH ...]" >&2; exit 2; }
for bench in "$@"; do
  [ -f "bench/$bench.sh" ] || { echo "error: no bench/$bench.sh, run from the project root" >&2; exit 2; }
done

out=${CROSSINGS_OUT:-build/crossings}/$(IFS=-; echo "$*")
jobs=${CROSSINGS_JOBS:-1}
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Slow devices cold and fast devices hot at the low supply keep the passives
# of their own corner. The last two keep the supply and temperature of the
# slow and fast corners and take the opposite passives.
#          name     process  vdd   temp  passives
CROSSINGS="ss_cold  ss       1.14  -40   wcs
           ff_hot   ff       1.14  105   bcs
           ss_bcs   ss       1.14  105   bcs
           ff_wcs   ff       1.26  -40   wcs"

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# The project's configuration is included whole, so the benches keep their
# cells and both the specification's rows and the project's own are judged.
{
  echo "# Written by bench/crossings.sh, not a sign-off configuration"
  echo 'include = "signoff/amidrift.toml"'
  while read -r name process vdd temp passives; do
    echo
    echo "[[corner]]"
    echo "name    = \"$name\""
    echo "process = \"$process\""
    echo "vdd     = $vdd"
    echo "temp    = $temp"
    echo "res     = \"$passives\""
    echo "cap     = \"$passives\""
    echo "hbt     = \"$passives\""
  done <<< "$CROSSINGS"
} > "$out/crossings.toml"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
corners=$(awk '{ print $1 }' <<< "$CROSSINGS" | paste -sd,)
signoff sim "$out/crossings.toml" "$@" --corner "$corners" --samples 0 -j "$jobs" \
  --out "$out/runs" 2>&1 | tee "$out/summary.txt"
