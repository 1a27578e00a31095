#!/bin/sh
# netlist every schematic in a folder with xschem, for LVS and simulation; a block's
# schematic finds the symbols of its cells in the same folder
set -eu
src=$1
out=$2
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || { echo "netlist: no xschemrc at $rcfile" >&2; exit 1; }

# xschem keeps its state in HOME/.xschem and exits 1 without a netlist when that folder is
# missing, so it runs with a home of its own under build/
home=$(pwd)/build/xschem-home
mkdir -p "$home/.xschem" "$out"
[ -d "$home/.xschem" ] || { echo "netlist: could not make $home/.xschem" >&2; exit 1; }
count=0
for sch in "$src"/*.sch; do
    [ -f "$sch" ] || { echo "netlist: no schematic in $src" >&2; exit 1; }
    cell=$(basename "$sch" .sch)
    rm -f "$out/$cell.spice"
    HOME=$home xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(cd "$src" && pwd)" \
        -o "$out" -N "$cell.spice" "$sch" > "$out/$cell.xschem.log" 2>&1 || true
    if ! grep -q "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
        echo "netlist: xschem wrote no subcircuit for $cell (see $out/$cell.xschem.log)" >&2
        exit 1
    fi
    if grep -q "IS MISSING" "$out/$cell.spice"; then
        echo "netlist: $cell uses a symbol that xschem cannot find: $(grep -m1 'IS MISSING' "$out/$cell.spice")" >&2
        exit 1
    fi
    count=$((count + 1))
done
echo "netlist: $count cells in $out"
