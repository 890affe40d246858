#!/bin/sh
# ----------------------------------------------------------------------
# fa13a_swap_lvs.sh  deliberate test bug: 13A layout from a swapped netlist
# ----------------------------------------------------------------------
# This is a deliberate test bug. It draws build/gds/oxa_fa13a_1.gds from
# tests/faults/oxa_fa13a_1_swapped.spice, with the cell's own settings and
# the halves of tests/faults/fa13a_swap_halves.toml, and leaves cells/ as it
# is, so the layout no longer matches the schematic.
set -eu

cd "$(dirname "$0")/../.."

cell=oxa_fa13a_1
netlist=tests/faults/${cell}_swapped.spice
settings=cells/$cell/$cell.toml
halves=tests/faults/fa13a_swap_halves.toml
python=build/venv/bin/python
folder=build/faults/cells

# inputs
for input in "$netlist" "$settings" "$halves" "$python"; do
    if [ ! -f "$input" ]; then
        echo "fa13a_swap_lvs: $input is missing" >&2
        exit 1
    fi
done

# cell folder holding the swapped netlist
rm -rf "$folder"
mkdir -p "$folder/$cell"
cp "$netlist" "$folder/$cell/$cell.spice"
{ cat "$settings"; echo; cat "$halves"; } > "$folder/$cell/$cell.toml"

# layout and abstract of this cell only
rm -f "build/gds/$cell.gds" "build/lef/$cell.lef"
"$python" -m oxadderdeck.generator --one "$cell" --cells "$folder" --build build
test -f "build/gds/$cell.gds"
