#!/bin/sh
# Deskim flow: KLayout DRC of a GDS with the kit's deck
# ($PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc).
# Run from the repository root after flow/layout.tcl:
#   sh flow/drc_klayout.sh [GDS [LYRDB]]
# (defaults build/layout/tah.gds and build/drc/klayout.lyrdb; the log goes beside
# the LYRDB). The deck checks nothing, and still reports 0, unless its rule groups
# are switched on: feol, beol and offgrid are passed as 1 (seal and floating_met,
# which are for a finished tile, stay off). checks/gate.tcl then judges the report:
# 0 violations, and the rule categories of all three groups present.
set -u
: "${PDK_ROOT:?set PDK_ROOT}"
deck="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
root=$(pwd)
abspath() { case "$1" in /*) echo "$1" ;; *) echo "$root/$1" ;; esac; }
gds=$(abspath "${1:-build/layout/tah.gds}")
lyrdb=$(abspath "${2:-build/drc/klayout.lyrdb}")
out=$(dirname "$lyrdb")
[ -f "$gds" ] || { echo "flow/drc_klayout.sh: no $gds (run flow/layout.tcl first)" >&2; exit 2; }
mkdir -p "$out"
rm -f "$lyrdb"
# paths are absolute: the deck resolves relative ones against the GDS
klayout -b -r "$deck" \
    -rd input="$gds" -rd top_cell=tah \
    -rd report="$lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 \
    -rd thr="${DESKIM_THREADS:-2}" > "$out/klayout.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -f "$lyrdb" ]; then
    echo "flow/drc_klayout.sh: klayout failed (rc $rc), see $out/klayout.log" >&2
    exit 2
fi
tclsh "$root/checks/gate.tcl" klayout-drc "$lyrdb"
