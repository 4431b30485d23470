#!/bin/sh
# Draw one cell in Magic from its script: flow/draw.sh LIB CELL
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/cells/$1/$2
cd "$dir"
ROW=$1 CELL_TCL=$dir/$2.tcl OUTDIR=$dir magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/magic/draw.tcl" > /dev/null 2>&1
test -f "$dir/$1__$2.mag"
grep -q "string FIXED_BBOX" "$dir/$1__$2.mag"
