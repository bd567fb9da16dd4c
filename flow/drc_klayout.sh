#!/bin/sh
# Deskim flow: KLayout DRC of a GDS with the kit's deck
# ($PDK_ROOT/$PDK/libs.tech/klayout/drc/$PDK_mr.drc; PDK defaults to sky130A).
# Run from the repository root after flow/layout.tcl:
#   sh flow/drc_klayout.sh [GDS [LYRDB [TOPCELL]]]
# (defaults build/layout/tah.gds, build/drc/klayout.lyrdb and tah; the log goes beside
# the LYRDB). The old LYRDB is deleted first. The deck checks nothing, and still
# reports 0, unless its rule groups are switched on: all five are passed as 1 --
# feol, beol, offgrid, seal (ring-shaped contacts and vias) and floating_met (metal
# touching no via). Density stays off: its rules are for a finished tile, not a cell.
# checks/gate.tcl then judges the report (0 violations, the rule categories of all
# five groups present); it runs also when KLayout failed, and then says ERROR.
# With $DESKIM_GATES set (the Makefile), the verdict also goes to
# $DESKIM_GATES/klayout-drc.verdict. Exit 0 only on PASS; 2 when KLayout failed.
set -u
: "${PDK_ROOT:?set PDK_ROOT}"
kit="${PDK:-sky130A}"
deck="$PDK_ROOT/$kit/libs.tech/klayout/drc/${kit}_mr.drc"
root=$(pwd)
abspath() { case "$1" in /*) echo "$1" ;; *) echo "$root/$1" ;; esac; }
gds=$(abspath "${1:-build/layout/tah.gds}")
lyrdb=$(abspath "${2:-build/drc/klayout.lyrdb}")
top="${3:-tah}"
out=$(dirname "$lyrdb")
mkdir -p "$out"
rm -f "$lyrdb"
gate() {
    if [ -n "${DESKIM_GATES:-}" ]; then
        tclsh "$root/checks/gate.tcl" -gates "$DESKIM_GATES" klayout-drc "$lyrdb"
    else
        tclsh "$root/checks/gate.tcl" klayout-drc "$lyrdb"
    fi
}
if [ ! -f "$deck" ]; then
    echo "flow/drc_klayout.sh: no KLayout deck of the kit $kit ($deck)" >&2
    gate; exit 2
fi
if [ ! -f "$gds" ]; then
    echo "flow/drc_klayout.sh: no $gds (run flow/layout.tcl first)" >&2
    gate; exit 2
fi
# paths are absolute: the deck resolves relative ones against the GDS
klayout -b -r "$deck" \
    -rd input="$gds" -rd top_cell="$top" \
    -rd report="$lyrdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=1 -rd floating_met=1 \
    -rd thr="${DESKIM_THREADS:-2}" > "$out/klayout.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -f "$lyrdb" ]; then
    echo "flow/drc_klayout.sh: klayout failed (rc $rc), see $out/klayout.log" >&2
    rm -f "$lyrdb"
    gate; exit 2
fi
gate
