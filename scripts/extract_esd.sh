#!/usr/bin/env bash
# ------------------------------------------------------------------
# extract_esd.sh   extracts a drawn cell that holds kit ESD devices
# ------------------------------------------------------------------
# usage: scripts/extract_esd.sh CELL
# Magic does not recognise the kit's ESD diodes and signoff's extract
# refuses such a cell, so it is extracted in two parts. Magic gives the
# wiring capacitance (build/extracted/CELL.spice) and the kit's KLayout
# deck gives the devices (build/extracted/CELL.devices.cir), which
# scripts/fold_extracted.py joins. Logs stay in build/extract_esd/CELL.
set -euo pipefail
cell=$1
root=$PWD
gds=build/gds/$cell.gds
work=build/extract_esd/$cell
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech
[ -s "$gds" ] || { echo "extract_esd: $gds is missing" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work" build/extracted
rm -f build/extracted/$cell.spice build/extracted/$cell.devices.cir

# ------------------------------------------------------------------
# Magic, wiring capacitance
# ------------------------------------------------------------------
cat >"$work/extract.tcl" <<EOF
crashbackups stop
drc off
gds read $root/$gds
load $cell
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $cell.spice
quit -noprompt
EOF
( cd "$work" && timeout 600 magic -dnull -noconsole -rcfile "$kit/magic/ihp-sg13g2.magicrc" \
    extract.tcl </dev/null >magic.log 2>&1 ) || { echo "extract_esd: Magic failed for $cell (see $work/magic.log)" >&2; exit 1; }
[ -s "$work/$cell.spice" ] || { echo "extract_esd: Magic wrote no netlist for $cell (see $work/magic.log)" >&2; exit 1; }
{ echo "* $cell, wiring extracted by Magic"; grep -v '^\* NGSPICE' "$work/$cell.spice"; } >build/extracted/$cell.spice

# ------------------------------------------------------------------
# kit deck, devices
# ------------------------------------------------------------------
( cd "$work" && timeout 600 klayout -b -r "$kit/klayout/tech/lvs/sg13g2.lvs" \
    -rd input="$root/$gds" -rd topcell="$cell" \
    -rd target_netlist="$root/$work/$cell.devices.cir" -rd report="$root/$work/$cell.lvsdb" \
    -rd log="$root/$work/klayout_lvs.log" -rd run_mode=flat -rd thr=1 \
    -rd net_only=true -rd no_simplify=true -rd top_lvl_pins=true \
    >klayout.log 2>&1 ) || { echo "extract_esd: the kit's deck failed for $cell (see $work/klayout.log)" >&2; exit 1; }
[ -s "$work/$cell.devices.cir" ] || { echo "extract_esd: the kit's deck wrote no netlist for $cell" >&2; exit 1; }
cp "$work/$cell.devices.cir" build/extracted/$cell.devices.cir
echo "extract_esd: build/extracted/$cell.spice build/extracted/$cell.devices.cir"
