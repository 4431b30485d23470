#!/bin/sh
# Draw one cell in Magic from its script: flow/draw.sh LIB CELL
# The row template comes from the rule table (rules/rows.yaml), checked
# against the kit on the way.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/cells/$1/$2
mkdir -p "$root/build/rows"
rowtcl=$root/build/rows/$1.tcl
"$root/.venv/bin/python" -m urowlift.rules --tcl "$1" > "$rowtcl"
cd "$dir"
ROW_TCL=$rowtcl CELL_TCL=$dir/$2.tcl OUTDIR=$dir magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/magic/draw.tcl" > /dev/null 2>&1
test -f "$dir/$1__$2.mag"
grep -q "string FIXED_BBOX" "$dir/$1__$2.mag"
