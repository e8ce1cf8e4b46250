#!/usr/bin/env bash
# ============================================================================
# build.sh  -  draw one block in Magic and write its GDS
# ============================================================================
set -euo pipefail

cell=$1
gds=$(realpath -m "$2")
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

work=$(dirname "$gds")/$cell.magic
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The block's script draws the cell named $cell and leaves it loaded.
magic -dnull -noconsole -rcfile "$rc" >magic.log 2>&1 <<TCL
source $root/layout/$cell.tcl
select top cell
gds write $gds
quit -noprompt
TCL

if [ ! -s "$gds" ]; then
    echo "build.sh: Magic wrote no GDS for $cell, see $work/magic.log" >&2
    exit 1
fi

# Magic leaves EXTBlock off the kit's poly resistors.
"${PYTHON_EXE:-python3}" "$root/layout/extblock.py" "$gds"
