#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
out=$root/build/recorded/powerup_slow_filter
mkdir -p "$out"

# CORNER AND NETLIST
cat > "$out/header.spice" <<HEADER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param vdd_div=1.8
.option seed=1
HEADER
sed -e 's/ l=172$/ l=197.8/' -e 's/ w=36 l=36$/ w=38.61 l=38.61/' cells/vco_tail.spice > "$out/cells.spice"
grep -c 'l=197.8\|w=38.61' "$out/cells.spice" | grep -qx 11 || { echo "filter not scaled" >&2; exit 1; }
for cell in vco_core vco_bank vco_varactor vco_footer vco_cmhold vco_varbias vco_buffer vco_pd vco_qdiv vco_clkin \
  vco_prescaler vco_divheader; do
  cat "cells/$cell.spice" >> "$out/cells.spice"
done

# RUNS
for wait in 20 50 100; do
  mkdir -p "$out/wait_${wait}us"
  echo "en raised ${wait} us after vdd and iref settle"
  SIGNOFF_DIR="$out/wait_${wait}us" SIGNOFF_HEADER="$out/header.spice" SIGNOFF_NETLIST="$out/cells.spice" \
    SIGNOFF_VDD=1.8 SIGNOFF_VDD_DIV=1.8 SAKLO_WAIT_US=$wait python3 -m saklo.powerup || echo "start-up after a ${wait} us wait not measured"
done
