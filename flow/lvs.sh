#!/bin/sh
# Deskim flow: LVS of the tah layout against cells/tah.spice.
# Run from the repository root after flow/layout.tcl:
#   sh flow/lvs.sh
# 1. Magic (flow/extract_lvs.tcl) extracts build/layout/tah.mag
#    (extract all; ext2spice lvs; ext2spice) into build/lvs/tah_lvs.spice.
# 2. netgen compares "build/lvs/tah_lvs.spice tah" with "cells/tah.spice tah"
#    with the kit's setup file: build/lvs/tah.out and build/lvs/tah.json.
# 3. flow/lvs_judge.tcl judges the JSON (not netgen's "match uniquely"
#    line): devices and nets equal, no bad nets/devices, no property
#    errors, same pins, and the extracted pin order in out clk vdd vss.
#    Verdict in build/lvs/lvs.rpt; exit 0 only on a clean match.
set -u
: "${PDK_ROOT:?set PDK_ROOT}"
root=$(pwd)
out="$root/build/lvs"
[ -f "$root/cells/tah.spice" ] || { echo "flow/lvs.sh: run from the repository root" >&2; exit 2; }
[ -f "$root/build/layout/tah.mag" ] || { echo "flow/lvs.sh: no build/layout/tah.mag (run flow/layout.tcl first)" >&2; exit 2; }
mkdir -p "$out"
rm -f "$out/tah_lvs.spice" "$out/tah.out" "$out/tah.json" "$out/lvs.rpt"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/flow/extract_lvs.tcl" > "$out/extract.log" 2>&1
[ -s "$out/tah_lvs.spice" ] || { echo "flow/lvs.sh: extraction failed, see $out/extract.log" >&2; exit 2; }
netgen -batch lvs "$out/tah_lvs.spice tah" "$root/cells/tah.spice tah" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$out/tah.out" -json \
    > "$out/netgen.log" 2>&1
[ -s "$out/tah.json" ] || { echo "flow/lvs.sh: netgen wrote no JSON, see $out/netgen.log" >&2; exit 2; }
tclsh "$root/flow/lvs_judge.tcl" "$out/tah.json" "$out/lvs.rpt" "$out/tah_lvs.spice"
