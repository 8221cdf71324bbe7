#!/bin/bash
# ----------------------------------------------------------------------------
# filter.sh      Loop filter values read from the netlist
# ----------------------------------------------------------------------------
source bench/lib.sh
source "$ROOT/bench/fit.sh"

# The model bench's filter fit, alone. The band only sets the varactor load
# on the line side; Rz and C1 do not depend on it, so the middle code serves.
BAND_B0=0
BAND_B1=0
BAND_B2=1

params_head
fit_filter

rz=$(sed -n 's/^filter_rz = //p' "$PARAMS")
c1=$(sed -n 's/^filter_c1 = //p' "$PARAMS")
need "$rz" "Rz"
need "$c1" "C1"
echo "zero_mhz = $(calc "1 / (2 * 3.14159265358979 * $rz * $c1) / 1e6")"
