#!/usr/bin/env bash
set -euo pipefail

design_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
out_dir=$(dirname "$design_dir")/build/netlist
: "${PDK_ROOT:?PDK_ROOT must point to the PDK install}"

# xschem in batch mode sometimes exits 1 without writing a netlist when the
# user configuration folder is missing, so make sure it exists.
mkdir -p "$HOME/.xschem" "$out_dir"

if [ $# -eq 0 ]; then
    for schematic in "$design_dir"/*.sch; do
        set -- "$@" "$(basename "$schematic" .sch)"
    done
fi

# NETLIST EACH CELL
status=0
for cell in "$@"; do
    schematic=$design_dir/$cell.sch
    netlist=$out_dir/$cell.spice
    if [ ! -f "$schematic" ]; then
        echo "netlist.sh: no schematic $schematic" >&2
        status=1
        continue
    fi
    rm -f "$netlist"

    # top_is_subckt keeps the .subckt and .ends lines uncommented
    if ! xschem -n -s -q -x \
        --rcfile "$design_dir/xschemrc" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$out_dir" -N "$cell.spice" "$schematic"; then
        echo "netlist.sh: $cell: xschem failed" >&2
        status=1
    elif [ ! -s "$netlist" ]; then
        echo "netlist.sh: $cell: netlist missing or empty" >&2
        status=1
    elif ! grep -qi "^\.subckt $cell " "$netlist"; then
        echo "netlist.sh: $cell: no .subckt $cell in $netlist" >&2
        status=1
    else
        echo "$cell -> $netlist"
    fi
done

exit $status
