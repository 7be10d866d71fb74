#!/usr/bin/env bash
# ------------------------------------------------------------------
# magic_gds.sh   runs one cell's Magic layout script into build/gds
# ------------------------------------------------------------------
# usage: scripts/magic_gds.sh CELL
# The script layout/CELL.tcl draws the cell and writes the GDS named in
# the environment variable GDS. A Tcl error, a missing or empty GDS, or
# a run past 10 minutes fails the build; the log stays in build/gds.
# A script with the line '# magic_gds: resistor_layers' draws rhigh or
# rppd, which Magic writes without nSD or EXTBlock: after Magic,
# scripts/gds_resistor_layers.py adds them to the GDS with KLayout
# ($PYTHON_EXE, which has the klayout module).
set -euo pipefail
cell=$1
script=layout/$cell.tcl
gds=build/gds/$cell.gds
log=build/gds/$cell.log
rc=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -f "$script" ] || { echo "magic_gds: $script is missing" >&2; exit 1; }
mkdir -p build/gds build/magic
rm -f "$gds"
# Magic saves nothing but the GDS; it runs in build/magic so that any
# file it leaves stays out of the tree.
status=0
( cd build/magic && GDS=../../$gds timeout 600 magic -dnull -noconsole -rcfile "$rc" \
    ../../$script </dev/null >../../$log 2>&1 ) || status=$?
if [ $status -ne 0 ]; then echo "magic_gds: magic exited with $status for $cell (see $log)" >&2; exit 1; fi
if grep -E -q '^(Error|.*error while|.*invalid command name)' "$log"; then
  echo "magic_gds: Magic reported an error for $cell (see $log)" >&2; grep -E '^(Error|.*error while|.*invalid command name)' "$log" >&2; exit 1
fi
[ -s "$gds" ] || { echo "magic_gds: $gds was not written (see $log)" >&2; exit 1; }
if grep -q '^# magic_gds: resistor_layers$' "$script"; then
  "${PYTHON_EXE:?PYTHON_EXE is not set}" scripts/gds_resistor_layers.py "$gds" >>"$log" 2>&1 \
    || { echo "magic_gds: adding the resistor layers failed for $cell (see $log)" >&2; rm -f "$gds"; exit 1; }
fi
echo "magic_gds: $gds"
