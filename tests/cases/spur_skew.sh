#!/bin/bash
# ----------------------------------------------------------------------------
# spur_skew.sh      Known-answer spur from 2 ps of divb delay
# ----------------------------------------------------------------------------
# Runs the spur bench at tt on the nominal sample with the divider replaced
# by clock sources, divb 2.0 ps late. The fref line it adds must match
# 2 Icp (1 ps) fref through the filter and oscillator within 1 dB.
set -euo pipefail

: "${PDK_ROOT:?not set}"
ROOT=$(pwd)
run=${1:-$ROOT/build/test-spur-case}
mkdir -p "$run"
run=$(realpath "$run")
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# typical corner, as signoff writes it
cat > "$run/header.spice" <<HEADER
* tt
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_typ
.lib $models/cornerDIO.lib dio_tt
.include $models/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
HEADER

cells="bias ref_buf skew_dff static_div pfd_mux pfd cp_dual loop_filter coil lc_vco cml_div2"
for cell in $cells; do cat "spice/$cell.sp"; done > "$run/cells.spice"

export SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice SIGNOFF_DIR=$run
export SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27
# The case runs at the tight settings, because the CI settings cannot
# resolve 2 ps of skew (0.16 fC a pulse) from their own integration error.
if ! SPUR_METHOD=tight bash bench/spur.sh case > "$run/figures.txt"; then
  cat "$run/figures.txt"
  echo "0 passed, 1 failed"
  exit 1
fi
cat "$run/figures.txt"

error=$(awk '$1 == "spur_error_db" { print $3 }' "$run/figures.txt")
if awk -v e="$error" 'BEGIN { exit !(e > -1 && e < 1) }'; then
  echo "1 passed, 0 failed"
else
  echo "0 passed, 1 failed"
  exit 1
fi
