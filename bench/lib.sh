# ----------------------------------------------------------------------------
# lib.sh      Shared set-up for command benches
# ----------------------------------------------------------------------------
# Sourced by bench/*.sh. signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and the corner variables; a bench writes only in SIGNOFF_DIR.

set -euo pipefail

ROOT=$(pwd)
MEAS=$ROOT/build/bin/meas

: "${SIGNOFF_HEADER:?not set, run this bench through signoff}"
: "${SIGNOFF_NETLIST:?not set, run this bench through signoff}"
: "${SIGNOFF_DIR:?not set, run this bench through signoff}"
: "${PDK_ROOT:?not set}"

cd "$SIGNOFF_DIR"

# ngspice start-up file
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set norefvalue"
  echo "set numdgt=10"
  for lib in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$lib.osdi"
  done
} > .spiceinit

# Run one deck in batch mode. Fails on any ngspice error or on a
# measurement that did not resolve, because ngspice keeps a failed
# measure's old value.
spice() {
  local deck=$1 log=${1%.sp}.log
  # Line-buffered, so that a note on stderr never lands inside a printed line.
  if ! stdbuf -oL ngspice -b "$deck" > "$log" 2>&1; then
    echo "error: ngspice failed on $deck" >&2
    tail -n 20 "$log" >&2
    return 1
  fi
  if grep -Eqi '^error|fatal|failed!|no such vector|simulation interrupted|timestep too small' "$log"; then
    echo "error: $deck reported a failure" >&2
    grep -Ei '^error|fatal|failed!|no such vector|simulation interrupted|timestep too small' "$log" | head -n 10 >&2
    return 1
  fi
}

# Wait for background runs, and fail on the first that failed
wait_runs() {   # message pid...
  local message=$1 pid
  shift
  for pid in "$@"; do
    wait "$pid" || { echo "error: $message" >&2; exit 1; }
  done
}

# Corner as ngspice lines: models, seed, temperature and supply
header() {
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
}

# CPU seconds of the run and its finished children, for the run-time table
cpu_report() {
  awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15 + $16 + $17) / tick }' /proc/$$/stat
}
trap cpu_report EXIT
