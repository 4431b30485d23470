#!/bin/sh
# Draw one cell in Magic from its script: flow/draw.sh LIB CELL [OUTDIR]
# (OUTDIR defaults to the cell's own folder)
# The row template comes from the rule table (rules/rows.yaml), checked
# against the kit on the way.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/cells/$1/$2
out=${3:-$dir}
# one file per run: parallel draws must not share it
rowtcl=$(mktemp "${TMPDIR:-/tmp}/row_$1.XXXXXX")
trap 'rm -f "$rowtcl"' EXIT
"$root/.venv/bin/python" -m urowlift.rules --tcl "$1" > "$rowtcl"
mkdir -p "$out"
cd "$out"
ROW_TCL=$rowtcl CELL_TCL=$dir/$2.tcl OUTDIR=$out magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/magic/draw.tcl" > /dev/null 2>&1
test -f "$out/$1__$2.mag"
grep -q "string FIXED_BBOX" "$out/$1__$2.mag"
