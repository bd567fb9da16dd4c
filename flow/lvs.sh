#!/bin/sh
# Deskim flow: LVS of the tah layout against cells/tah.spice.
# Run from the repository root after flow/layout.tcl:
#   sh flow/lvs.sh [SCHEMATIC]          (default cells/tah.spice)
# 1. Magic (flow/extract_lvs.tcl) extracts build/layout/tah.mag
#    (extract all; ext2spice lvs; ext2spice) into build/lvs/tah_lvs.spice.
# 2. Each netlist gets the same positional wrapper, subckt tah_pos p1..p5 with
#    one instance of tah on p1..p5 in order: netgen matches pins by name, so two
#    ports swapped in a .subckt line pass a plain comparison of tah; through the
#    wrapper they connect p1..p5 to other nets and the comparison of tah_pos fails.
# 3. netgen compares "layout_pos.spice tah_pos" with "schematic_pos.spice tah_pos"
#    with the kit's setup file: build/lvs/tah.out and build/lvs/tah.json.
# 4. checks/gate.tcl judges the JSON (never netgen's "match uniquely" line) and
#    the port order of the two .subckt lines. Exit 0 only when both pass.
set -u
: "${PDK_ROOT:?set PDK_ROOT}"
root=$(pwd)
out="$root/build/lvs"
schem="${1:-$root/cells/tah.spice}"
[ -f "$root/cells/tah.spice" ] || { echo "flow/lvs.sh: run from the repository root" >&2; exit 2; }
[ -f "$root/build/layout/tah.mag" ] || { echo "flow/lvs.sh: no build/layout/tah.mag (run flow/layout.tcl first)" >&2; exit 2; }
[ -f "$schem" ] || { echo "flow/lvs.sh: no schematic $schem" >&2; exit 2; }
mkdir -p "$out"
rm -f "$out/tah_lvs.spice" "$out/tah.out" "$out/tah.json" "$out"/*_pos.spice
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/flow/extract_lvs.tcl" > "$out/extract.log" 2>&1
[ -s "$out/tah_lvs.spice" ] || { echo "flow/lvs.sh: extraction failed, see $out/extract.log" >&2; exit 2; }
wrap() {
    cat "$1"
    printf '\n.subckt tah_pos p1 p2 p3 p4 p5\nXpos p1 p2 p3 p4 p5 tah\n.ends tah_pos\n'
}
wrap "$out/tah_lvs.spice" > "$out/layout_pos.spice"
wrap "$schem" > "$out/schematic_pos.spice"
netgen -batch lvs "$out/layout_pos.spice tah_pos" "$out/schematic_pos.spice tah_pos" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$out/tah.out" -json \
    > "$out/netgen.log" 2>&1
[ -s "$out/tah.json" ] || { echo "flow/lvs.sh: netgen wrote no JSON, see $out/netgen.log" >&2; exit 2; }
rc=0
tclsh "$root/checks/gate.tcl" lvs "$out/tah.json" tah_pos || rc=1
tclsh "$root/checks/gate.tcl" port-order "$out/tah_lvs.spice" "$schem" tah || rc=1
exit $rc
