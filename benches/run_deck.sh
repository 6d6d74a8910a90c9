#!/usr/bin/env bash
# Runs a block or recorded deck in build/decks/NAME, with $PDK_ROOT and $ROOT filled in.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
deck=$1
name=$(basename "$deck" .sp)
out=build/decks/$name
mkdir -p "$out"
python3 -c "from saklo.runner import SPICEINIT; print(SPICEINIT, end='')" > "$out/.spiceinit"
sed -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e "s|\$ROOT|$PWD|g" "$deck" > "$out/$name.sp"
cd "$out"
ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -n 20 "$name.log" >&2; exit 1; }
if grep -Eiq "^\s*(error|fatal)" "$name.log"; then
  grep -Ei "^\s*(error|fatal)" "$name.log" >&2
  exit 1
fi
